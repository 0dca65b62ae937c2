* clamp_n clamp_drop testbench
* ------------------------------------------------------------------------------
* clamp_drop.sp   clamp_n voltage at half the HBM peak current
* ------------------------------------------------------------------------------

* gate on drain, as when the detector holds it at the rail
Xclamp  vdd  0    vdd  clamp_n
Vsweep  vdd  0    0

* The voltage is swept up to the corner's supply and read where the clamp
* carries the current. A clamp that needs more than the supply gives no
* crossing, so the run fails.
.csparam vtop = {vdd}

.control
set num_threads=1
dc vsweep 0 $&vtop 5m

* each rail clamp takes about half of the 1.33 A peak
let iclamp = -i(vsweep)
meas dc clamp_v find v(vdd) when iclamp=0.67
.endc

.end
