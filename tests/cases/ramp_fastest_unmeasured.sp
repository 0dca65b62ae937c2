* esd_pad ramp_fastest_unmeasured test case
* ------------------------------------------------------------------------------
* ramp_fastest_unmeasured.sp   one ramp left unmeasured
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 2 10 25 100 )
set peak_list = ( 2.1 0.9 -1 1e-6 )

.include benches/measure/ramp_fastest.inc
.endc

.end
