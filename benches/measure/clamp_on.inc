* ------------------------------------------------------------------------------
* clamp_on.inc   clamp on-time after the HBM edge
* ------------------------------------------------------------------------------

* Reads izap, vgate_n and vgate_p of the zap transient, and the thresholds
* vth_n and vth_p.

* end of the HBM edge
let edge_s = -1
meas tran zap_peak_a max izap
let edge_level = 0.9*zap_peak_a
meas tran edge_s when izap=edge_level rise=1

* on-time to the first falling crossing after the edge
* Each release time starts at -1, because a failed measure keeps the old value
* and no on-time may be printed for a gate that never crossed.
let nclamp_off_s = -1
let pclamp_off_s = -1
if edge_s gt 0 and $?vth_n
  meas tran nclamp_off_s when vgate_n=$vth_n fall=1 td=$&edge_s
end
if edge_s gt 0 and $?vth_p
  meas tran pclamp_off_s when vgate_p=$vth_p fall=1 td=$&edge_s
end
if nclamp_off_s gt 0
  let nclamp_on_ns = (nclamp_off_s - edge_s)*1e9
  echo "nclamp_on_ns = $&nclamp_on_ns"
end
if pclamp_off_s gt 0
  let pclamp_on_ns = (pclamp_off_s - edge_s)*1e9
  echo "pclamp_on_ns = $&pclamp_on_ns"
end
