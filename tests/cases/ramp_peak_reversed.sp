* esd_pad ramp_peak_reversed test case
* ------------------------------------------------------------------------------
* ramp_peak_reversed.sp   supply current read with the wrong sign
* ------------------------------------------------------------------------------

* the source current of a quiet 100 us ramp, not negated
Isupply  0  supply  pwl(0 0  100u -0.2m  120u 0)
Rsupply  supply  0  1
Vclamp   clamp   0  pwl(0 0  100u 0.02m  120u 0)

.control
set num_threads=1
tran 100n 120u
let supply = v(supply)
let clamp = v(clamp)
set ramp_us = 100
.include benches/measure/ramp_peak.inc
.include benches/measure/ramp_fastest.inc
.endc

.end
