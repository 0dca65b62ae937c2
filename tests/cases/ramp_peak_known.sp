* esd_pad ramp_peak_known test case
* ------------------------------------------------------------------------------
* ramp_peak_known.sp   peaks of a firing and a quiet ramp
* ------------------------------------------------------------------------------

* 10 us ramp, a -3 A dip at 1 us and a 1.85 A peak at 9 us, clamps at 1.2 A
Vsupply_10  supply_10  0  pwl(0 0  1u -3  2u 0  9u 1.85  12u 1m  20u 0)
Vclamp_10   clamp_10   0  pwl(0 0  1u -2  2u 0  9.5u 1.2  14u 0)

* 30 us ramp, 0.4 mA of supply and 0.25 mA of clamp current
Vsupply_30  supply_30  0  pwl(0 0  15u 0.4m  20u 0.1m)
Vclamp_30   clamp_30   0  pwl(0 0  16u 0.25m  20u 0)

.control
set num_threads=1
tran 10n 20u

let supply = v(supply_10)
let clamp = v(clamp_10)
set ramp_us = 10
.include benches/measure/ramp_peak.inc

let supply = v(supply_30)
let clamp = v(clamp_30)
set ramp_us = 30
.include benches/measure/ramp_peak.inc

.include benches/measure/ramp_fastest.inc
.endc

.end
