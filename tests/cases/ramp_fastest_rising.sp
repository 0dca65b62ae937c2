* esd_pad ramp_fastest_rising test case
* ------------------------------------------------------------------------------
* ramp_fastest_rising.sp   ramps listed fastest first
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 2 5 10 15 20 25 30 50 100 )
set peak_list = ( 2.1 1.85 0.9 0.21 1.5e-3 0.7e-3 27e-6 5e-6 1e-6 )

.include benches/measure/ramp_fastest.inc
.endc

.end
