* esd_pad zap testbench
* ------------------------------------------------------------------------------
* zap.sp   five unpowered 2 kV zaps and a hot plug
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* KLU takes about a tenth off the default solver's time here, with the same
* figures. This deck runs no .noise, which KLU breaks.
.option klu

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

.include benches/vth_fixture.inc

.control
set num_threads=1

* thresholds
.include benches/measure/clamp_vth.inc

* fixture out of the transients
alterparam vth_fixture = 0
reset

* The pad and rail peaks fall near 16 ns, so each zap ends at 100 ns.
save v(pad_die) v(xdie.vdd_pad) v(xdie.vss_pad) v(vdd_die) v(vss_die) v(xdie.xrail.gate_n) v(xdie.xrail.gate_p)

* PS, positive on PAD, VSS grounded
tran 1n 100n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vss_pad))
let rail = abs(v(vdd_die) - v(vss_die))
let ps_pad_v = vecmax(pad)
let ps_rail_v = vecmax(rail)
set ps_pad = "$&ps_pad_v"
set ps_rail = "$&ps_rail_v"

* NS, negative on PAD, VSS grounded
alterparam vzap = -2000
reset
tran 1n 100n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vss_pad))
let ns_pad_v = vecmax(pad)
set ns_pad = "$&ns_pad_v"

* PD, positive on PAD, VDD grounded
alterparam vzap = 2000
alterparam r_vdd = 1m
alterparam r_vss = 1G
reset
tran 1n 100n 0 2n uic
let pad = abs(v(pad_die) - v(xdie.vdd_pad))
let pd_pad_v = vecmax(pad)
set pd_pad = "$&pd_pad_v"

* ND, negative on PAD, VDD grounded
alterparam vzap = -2000
reset
tran 1n 100n 0 2n uic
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
tran 1n 100n 0 2n uic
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
tran 1n 30u 0 100n uic
let vgate_n = v(xdie.xrail.gate_n) - v(vss_die)
let vgate_p = v(vdd_die) - v(xdie.xrail.gate_p)
let vrail = v(vdd_die) - v(vss_die)
.include benches/measure/clamp_release.inc

* worst mode
.include benches/measure/zap_worst.inc
.endc

.end
