* esd_pad ramp_fastest_short test case
* ------------------------------------------------------------------------------
* ramp_fastest_short.sp   one peak fewer than ramps
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 2 10 25 100 )
set peak_list = ( 2.1 0.9 0.7e-3 )

.include benches/measure/ramp_fastest.inc
.endc

.end
