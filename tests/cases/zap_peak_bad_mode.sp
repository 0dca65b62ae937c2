* esd_pad zap_peak_bad_mode test case
* ------------------------------------------------------------------------------
* zap_peak_bad_mode.sp   a mode that is neither PS nor ND
* ------------------------------------------------------------------------------

* pad cell nodes, pad from 6 V down to -2 V against VSS at 1 V and VDD at 4 V
Vpad    pad  0  pwl(0 0  10n 6  50n -2  100n 0)
Vvss    vss  0  1
Vvdd    vdd  0  4

.control
set num_threads=1
tran 1n 100n
let pad_v = v(pad)
let vss_v = v(vss)
let vdd_v = v(vdd)
set zap_mode = pd
.include benches/measure/zap_peak.inc
.endc

.end
