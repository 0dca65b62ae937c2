* esd_pad hbm_ps testbench
* ------------------------------------------------------------------------------
* hbm_ps.sp   positive 2 kV zap on PAD, VSS grounded
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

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

* One source sweeps the NMOS gate and the PMOS source together at 0.1 V of
* drain bias. The thresholds are taken at 100 nA times the array W/L.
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

* zap
save v(pad_die) v(xdie.vss_pad) v(vdd_die) v(vss_die) v(xdie.xrail.gate_n) v(xdie.xrail.gate_p) l.xzap.lhbm#branch
tran 1n 10u 0 20n uic
let vpad = v(pad_die) - v(xdie.vss_pad)
let vgate_n = v(xdie.xrail.gate_n) - v(vss_die)
let vgate_p = v(vdd_die) - v(xdie.xrail.gate_p)
let izap = i(l.xzap.lhbm)
meas tran peak_v max vpad
meas tran gate_n_10ns_v find vgate_n at=10n
meas tran gate_p_10ns_v find vgate_p at=10n

* end of the HBM edge
meas tran zap_peak_a max izap
let edge_level = 0.9*zap_peak_a
meas tran edge_s when izap=edge_level rise=1

* on-time to the first falling crossing after the edge
* Each release time starts at -1, because a failed measure keeps the old value
* and no on-time may be printed for a gate that never crossed.
let nclamp_off_s = -1
let pclamp_off_s = -1
meas tran nclamp_off_s when vgate_n=$vth_n fall=1 td=$&edge_s
meas tran pclamp_off_s when vgate_p=$vth_p fall=1 td=$&edge_s
if nclamp_off_s > 0
  let nclamp_on_ns = (nclamp_off_s - edge_s)*1e9
  echo "nclamp_on_ns = $&nclamp_on_ns"
end
if pclamp_off_s > 0
  let pclamp_on_ns = (pclamp_off_s - edge_s)*1e9
  echo "pclamp_on_ns = $&pclamp_on_ns"
end
.endc

.end
