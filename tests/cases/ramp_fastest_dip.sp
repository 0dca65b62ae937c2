* esd_pad ramp_fastest_dip test case
* ------------------------------------------------------------------------------
* ramp_fastest_dip.sp   a quiet ramp below a firing one, shuffled
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* ramp times in us and supply peaks in A
set ramp_list = ( 50 15 100 20 2 25 10 30 5 )
set peak_list = ( 5e-6 0.8e-3 1e-6 1.5e-3 2.1 0.7e-3 0.9 27e-6 1.85 )

.include benches/measure/ramp_fastest.inc
.endc

.end
