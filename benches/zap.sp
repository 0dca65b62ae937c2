* esd_pad zap testbench
* ------------------------------------------------------------------------------
* zap.sp   five unpowered 2 kV zaps and a hot plug
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

* Each mode sets the zap voltage, the pin that the source is linked to, the pin
* that is grounded and the supply step. An unused link is 1 TOhm, and an
* unzapped, ungrounded pin keeps its 1 GOhm to tester ground.
.param vzap      = 2000
.param link_pad  = 1m
.param link_vdd  = 1T
.param r_vdd     = 1G
.param r_vss     = 1m
.param plug      = 0
.csparam supply  = {vdd}

Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  0        pin
Xpin_vdd  vdd_b    vdd_die  0        pin
Xpin_vss  vss_b    vss_die  0        pin
Rpad      pad_b    0        1G
Rvdd      vdd_b    plug     {r_vdd}
Rvss      vss_b    0        {r_vss}

Xzap       zap  0      hbm  vzap={vzap}
Rlink_pad  zap  pad_b  {link_pad}
Rlink_vdd  zap  vdd_b  {link_vdd}

* hot plug, 0 V to vdd in 10 ns through 1 Ohm (r_vdd) and the package
Vplug     plug     0        pulse(0 {plug*vdd} 0 10n 10n 1 2)

* ------------------------------------------------------------------------------
* Clamp thresholds
* ------------------------------------------------------------------------------

* As in hbm_ps, at 100 nA times the array W/L and 0.1 V of drain bias
Vsweep    vth_g    0        0
Vds_n     vth_nd   0        0.1
Vds_p     vth_g    vth_pd   0.1
Xvth_n    vth_nd   0        vth_g   clamp_n
Xvth_p    vth_g    vth_pd   0       clamp_p
.csparam  wl_n = {20*200/0.45}
.csparam  wl_p = {30*200/0.4}

.control
set num_threads=1

* thresholds
dc vsweep 0 2 2m
let id_n = -i(vds_n)
let id_p = -i(vds_p)
let level_n = wl_n*100n
let level_p = wl_p*100n
meas dc clamp_n_vth_v when id_n=level_n rise=1
meas dc clamp_p_vth_v when id_p=level_p rise=1
set vth_n = "$&clamp_n_vth_v"
set vth_p = "$&clamp_p_vth_v"

save v(pad_die) v(xdie.vdd_pad) v(xdie.vss_pad) v(vdd_die) v(vss_die) v(xdie.xrail.gate_n) v(xdie.xrail.gate_p)

* PS, positive on PAD, VSS grounded
tran 1n 300n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vss_pad))
let rail = abs(v(vdd_die) - v(vss_die))
let ps_pad_v = vecmax(pad)
let ps_rail_v = vecmax(rail)
set ps_pad = "$&ps_pad_v"
set ps_rail = "$&ps_rail_v"

* NS, negative on PAD, VSS grounded
alterparam vzap = -2000
reset
tran 1n 300n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vss_pad))
let ns_pad_v = vecmax(pad)
set ns_pad = "$&ns_pad_v"

* PD, positive on PAD, VDD grounded
alterparam vzap = 2000
alterparam r_vdd = 1m
alterparam r_vss = 1G
reset
tran 1n 300n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vdd_pad))
let pd_pad_v = vecmax(pad)
set pd_pad = "$&pd_pad_v"

* ND, negative on PAD, VDD grounded
alterparam vzap = -2000
reset
tran 1n 300n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vdd_pad))
let rail = abs(v(vdd_die) - v(vss_die))
let nd_pad_v = vecmax(pad)
let nd_rail_v = vecmax(rail)
set nd_pad = "$&nd_pad_v"
set nd_rail = "$&nd_rail_v"

* VDD to VSS, positive on VDD, VSS grounded, PAD left open
alterparam vzap = 2000
alterparam link_pad = 1T
alterparam link_vdd = 1m
alterparam r_vdd = 1G
alterparam r_vss = 1m
reset
tran 1n 300n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vss_pad))
let rail = abs(v(vdd_die) - v(vss_die))
let supply_pad_v = vecmax(pad)
let supply_rail_v = vecmax(rail)
set supply_pad = "$&supply_pad_v"
set supply_rail = "$&supply_rail_v"

* hot plug, both detectors fire
alterparam vzap = 0
alterparam link_vdd = 1T
alterparam r_vdd = 1
alterparam plug = 1
reset
tran 1n 30u 0 20n uic
let vgate_n = v(xdie.xrail.gate_n) - v(vss_die)
let vgate_p = v(vdd_die) - v(xdie.xrail.gate_p)
let drift = abs(v(vdd_die) - v(vss_die) - supply)
let band = 0.01*supply
let last = length(drift) - 1
let nclamp_end_v = vgate_n[last]
let pclamp_end_v = vgate_p[last]
let drift_end_v = drift[last]

* release times start at -1 and stay there when a measure fails
let nclamp_fire_s = -1
let pclamp_fire_s = -1
let nclamp_release_s = -1
let pclamp_release_s = -1
let settle_s = -1
meas tran nclamp_fire_s when vgate_n=$vth_n rise=1
meas tran pclamp_fire_s when vgate_p=$vth_p rise=1
meas tran nclamp_release_s when vgate_n=$vth_n fall=last
meas tran pclamp_release_s when vgate_p=$vth_p fall=last
meas tran settle_s when drift=band cross=last

* summary
echo "ps_pad_v = $ps_pad"
echo "ns_pad_v = $ns_pad"
echo "pd_pad_v = $pd_pad"
echo "nd_pad_v = $nd_pad"
echo "supply_pad_v = $supply_pad"
echo "ps_rail_v = $ps_rail"
echo "nd_rail_v = $nd_rail"
echo "supply_rail_v = $supply_rail"
let pad_peak_v = max(max(max($ps_pad, $ns_pad), max($pd_pad, $nd_pad)), $supply_pad)
let rail_peak_v = max(max($ps_rail, $nd_rail), $supply_rail)
echo "pad_peak_v = $&pad_peak_v"
echo "rail_peak_v = $&rail_peak_v"

* A gate counts as released only after it crossed its threshold both ways and
* ended below it, and VDD only when it ended inside the band.
let gate_n_done = nclamp_fire_s gt 0 and nclamp_release_s gt nclamp_fire_s and nclamp_end_v lt $vth_n
let gate_p_done = pclamp_fire_s gt 0 and pclamp_release_s gt pclamp_fire_s and pclamp_end_v lt $vth_p
let supply_done = settle_s gt 0 and drift_end_v lt band
if gate_n_done and gate_p_done and supply_done
  let release_us = max(max(nclamp_release_s, pclamp_release_s), settle_s)*1e6
  echo "release_us = $&release_us"
end
.endc

.end
