* esd_pad ramp_peak_missing test case
* ------------------------------------------------------------------------------
* ramp_peak_missing.sp   supply current of one ramp never computed
* ------------------------------------------------------------------------------

Vsupply_50  supply_50  0  pwl(0 0  25u 0.2m  60u 0.1m)
Vclamp_50   clamp_50   0  pwl(0 0  26u 0.05m  60u 0)
Vclamp_100  clamp_100  0  pwl(0 0  50u 0.02m  60u 0)

.control
set num_threads=1
tran 10n 60u

let supply = v(supply_50)
let clamp = v(clamp_50)
set ramp_us = 50
.include benches/measure/ramp_peak.inc

* the 100 us ramp leaves the supply vector of the 50 us ramp undefined
unlet supply
let clamp = v(clamp_100)
set ramp_us = 100
.include benches/measure/ramp_peak.inc

.include benches/measure/ramp_fastest.inc
.endc

.end
