* esd_pad ramp_fastest_firing test case
* ------------------------------------------------------------------------------
* ramp_fastest_firing.sp   the slowest ramp over the limit
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 2 10 100 )
set peak_list = ( 2.1 0.5e-3 1.2e-3 )

.include benches/measure/ramp_fastest.inc
.endc

.end
