* ------------------------------------------------------------------------------
* vth_fixture.inc   second clamp pair for the threshold sweep
* ------------------------------------------------------------------------------

* One source sweeps the NMOS gate and the PMOS source together at 0.1 V of
* drain bias. The thresholds are taken at 100 nA times the array W/L.
*
* The copies would be evaluated at every step of the transients, where they
* cost as much as the die, so the deck drops them after the sweep by setting
* vth_fixture to 0 with alterparam and reset.
.param    vth_fixture = 1
.if (vth_fixture == 1)
Vsweep    vth_g    0        0
Vds_n     vth_nd   0        0.1
Vds_p     vth_g    vth_pd   0.1
Xvth_n    vth_nd   0        vth_g   clamp_n
Xvth_p    vth_g    vth_pd   0       clamp_p
.endif

* The sweep stops at the corner's supply, the most that an inverter can give
* a clamp gate.
.csparam  vth_top = {vdd}

* W/L repeats the array sizes of clamp_n.sch (20 x 200/0.45) and clamp_p.sch
* (120 x 200/0.4), and must change with them.
.csparam  wl_n = {20*200/0.45}
.csparam  wl_p = {120*200/0.4}
