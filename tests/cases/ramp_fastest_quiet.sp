* esd_pad ramp_fastest_quiet test case
* ------------------------------------------------------------------------------
* ramp_fastest_quiet.sp   every ramp under the limit
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 20 2 10 )
set peak_list = ( 0.4e-3 0.9e-3 0.6e-3 )

.include benches/measure/ramp_fastest.inc
.endc

.end
