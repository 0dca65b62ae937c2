* esd_pad zap_peak_nd test case
* ------------------------------------------------------------------------------
* zap_peak_nd.sp   ND peak, VDD over pad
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
set zap_mode = nd
.include benches/measure/zap_peak.inc
.endc

.end
