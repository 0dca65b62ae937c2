* esd_pad ramp_fastest_falling test case
* ------------------------------------------------------------------------------
* ramp_fastest_falling.sp   ramps listed slowest first
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 100 50 30 25 20 15 10 5 2 )
set peak_list = ( 1e-6 5e-6 27e-6 0.7e-3 1.5e-3 0.21 0.9 1.85 2.1 )

.include benches/measure/ramp_fastest.inc
.endc

.end
