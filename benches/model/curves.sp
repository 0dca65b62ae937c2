* esd_pad model characterisation, pad device and rail clamp curves
* ------------------------------------------------------------------------------
* curves.sp   PS and ND current ramps through the die
* ------------------------------------------------------------------------------

* The model bench puts the corner's header and cells after the title line and
* runs this deck in its own folder, where curves.dat is written.
.include benches/hbm_fixture.inc

* The die of the HBM fixture is driven by a current ramp as steep as the HBM
* rise (1.5 A in 20 ns), so the RC detectors hold both clamp gates at the rail
* as they do in a zap. Ramping slowly would let the detectors time out.

* Each die's return pin is ground itself, with no source. The ramp current
* leaves and comes back through the die, so a 0 V source there carries none,
* and ngspice holds a branch current near zero to abstol (1 pA). That stopped
* the ramp with "timestep too small" at some step caps.

* PS, into PAD and out of VSS
Xps        pad_ps  vdd_ps  0       die
Ips        0       ps_in   pwl(0 0 20n 1.5)
Vps_sense  ps_in   pad_ps  0

* ND, out of PAD and into VDD
Xnd        pad_nd  0       vss_nd  die
Ind        pad_nd  nd_out  pwl(0 0 20n 1.5)
Vnd_sense  nd_out  0       0

.control
set norefvalue
set wr_singlescale
set wr_vecnames
save pad_ps xps.vdd_pad vdd_ps pad_nd xnd.vss_pad vss_nd
+    vps_sense#branch vnd_sense#branch
tran 0.2n 20n 0 0.07n uic

* drops along each path
let ps_i        = i(vps_sense)
let ps_device_v = v(pad_ps) - v(xps.vdd_pad)
let ps_rail_v   = v(xps.vdd_pad) - v(vdd_ps)
let ps_clamp_v  = v(vdd_ps)
let nd_i        = i(vnd_sense)
let nd_device_v = v(xnd.vss_pad) - v(pad_nd)
let nd_rail_v   = v(vss_nd) - v(xnd.vss_pad)
let nd_clamp_v  = -v(vss_nd)
wrdata curves.dat ps_i ps_device_v ps_rail_v ps_clamp_v nd_i nd_device_v nd_rail_v nd_clamp_v
.endc

.end
