* esd_pad hbm_nd testbench
* ------------------------------------------------------------------------------
* hbm_nd.sp   ND-mode HBM zap of the pad
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* KLU took two thirds of the default solver's time on hbm_ps, the same die
* and zap in the other polarity, with the same figures. This deck runs no
* .noise, which KLU breaks.
.option klu

* die, package and tester
Xdie   pad_die  vdd_die  vss_die  die
Xppad  pad_b    pad_die  0        pin
Xpvdd  vdd_b    vdd_die  0        pin
Xpvss  vss_b    vss_die  0        pin
Rvdd   vdd_b    0        1m
Rvss   vss_b    0        1G
Xzap   pad_b    0        hbm      vzap=-2000

* thresholds, to show that both clamps fire in ND as well
.include benches/vth_fixture.inc

.control
set num_threads=1

.include benches/measure/clamp_vth.inc

* fixture out of the transients
alterparam vth_fixture = 0
reset

save pad_die vdd_die vss_die xdie.vdd_pad xdie.xrail.gate_n xdie.xrail.gate_p l.xzap.lhbm#branch
* The unpowered rail has collapsed, and both gates released, within about
* 1 us at every corner, so 3 us is ample. A gate still on at 3 us prints no
* on-time, and its row fails.
tran 1n 3u 0 20n uic

set zap_mode = nd
let pad_v = v(pad_die)
let vdd_v = v(xdie.vdd_pad)
.include benches/measure/zap_peak.inc

let vrail = v(vdd_die) - v(vss_die)
let rail_v = vecmax(vrail)
echo "rail_v = $&rail_v"

* on-time, with the zap current taken positive
let vgate_n = v(xdie.xrail.gate_n) - v(vss_die)
let vgate_p = v(vdd_die) - v(xdie.xrail.gate_p)
let izap = -i(l.xzap.lhbm)
.include benches/measure/clamp_on.inc
.endc

.end
