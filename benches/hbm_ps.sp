* esd_pad hbm_ps testbench
* ------------------------------------------------------------------------------
* hbm_ps.sp   positive 2 kV zap on PAD, VSS grounded
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* KLU solves the die's matrix in two thirds of the time of the default
* solver, with the same figures. This deck runs no .noise, which KLU breaks.
.option klu

* ------------------------------------------------------------------------------
* Zap
* ------------------------------------------------------------------------------

Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  0        pin
Xpin_vdd  vdd_b    vdd_die  0        pin
Xpin_vss  vss_b    vss_die  0        pin
Rpad      pad_b    0        1G
Rvdd      vdd_b    0        1G
Rvss      vss_b    0        1m
Xzap      pad_b    0        hbm  vzap=2000

* ------------------------------------------------------------------------------
* Clamp thresholds
* ------------------------------------------------------------------------------

.include benches/vth_fixture.inc

.control
set num_threads=1

* thresholds
.include benches/measure/clamp_vth.inc

* fixture out of the transients
alterparam vth_fixture = 0
reset

* zap
save v(pad_die) v(xdie.vss_pad) v(vdd_die) v(vss_die) v(xdie.xrail.gate_n) v(xdie.xrail.gate_p) l.xzap.lhbm#branch
* The unpowered rail has collapsed, and both gates released, within about
* 1 us at every corner, so 3 us is ample. A gate still on at 3 us prints no
* on-time, and its row fails.
tran 1n 3u 0 20n uic
set zap_mode = ps
let pad_v = v(pad_die)
let vss_v = v(xdie.vss_pad)
.include benches/measure/zap_peak.inc

let vgate_n = v(xdie.xrail.gate_n) - v(vss_die)
let vgate_p = v(vdd_die) - v(xdie.xrail.gate_p)
meas tran gate_n_10ns_v find vgate_n at=10n
meas tran gate_p_10ns_v find vgate_p at=10n

* on-time
let izap = i(l.xzap.lhbm)
.include benches/measure/clamp_on.inc
.endc

.end
