* esd_pad hotplug testbench
* ------------------------------------------------------------------------------
* hotplug.sp   supply hot plug that fires both detectors
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

* 0 V to vdd in 10 ns through 1 Ohm and the package, pad left on 1 GOhm
Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  0        pin
Xpin_vdd  vdd_b    vdd_die  0        pin
Xpin_vss  vss_b    vss_die  0        pin
Rpad      pad_b    0        1G
Rvdd      vdd_b    plug     1
Rvss      vss_b    0        1m
Vplug     plug     0        pulse(0 {vdd} 0 10n 10n 1 2)

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Clamp thresholds
* ------------------------------------------------------------------------------

.include benches/vth_fixture.inc

.control
set num_threads=1

* thresholds
.include benches/measure/clamp_vth.inc

* plug, then both gates released and VDD settled
save v(vdd_die) v(vss_die) v(xdie.xrail.gate_n) v(xdie.xrail.gate_p)
tran 1n 30u 0 100n uic
let vgate_n = v(xdie.xrail.gate_n) - v(vss_die)
let vgate_p = v(vdd_die) - v(xdie.xrail.gate_p)
let vrail = v(vdd_die) - v(vss_die)
.include benches/measure/clamp_release.inc
.endc

.end
