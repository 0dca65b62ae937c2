* ------------------------------------------------------------------------------
* clamp_release.inc   clamp release and VDD settling after a hot plug
* ------------------------------------------------------------------------------

* Reads vgate_n, vgate_p and vrail (VDD over VSS on die) of the hot-plug
* transient, the supply, and the thresholds vth_n and vth_p.
let drift = abs(vrail - supply)
let band = 0.01*supply
let last = length(drift) - 1
let nclamp_end_v = vgate_n[last]
let pclamp_end_v = vgate_p[last]
let drift_end_v = drift[last]

* crossings
* Every time starts at -1 and stays there when its measure fails.
let nclamp_fire_s = -1
let pclamp_fire_s = -1
let nclamp_release_s = -1
let pclamp_release_s = -1
let settle_s = -1
if $?vth_n
  meas tran nclamp_fire_s when vgate_n=$vth_n rise=1
  meas tran nclamp_release_s when vgate_n=$vth_n fall=last
end
if $?vth_p
  meas tran pclamp_fire_s when vgate_p=$vth_p rise=1
  meas tran pclamp_release_s when vgate_p=$vth_p fall=last
end
meas tran settle_s when drift=band cross=last

* release time
* A gate counts as released only after it crossed its threshold both ways and
* ended below it, and VDD only when it ended inside the band.
if $?vth_n and $?vth_p
  let gate_n_done = nclamp_fire_s gt 0 and nclamp_release_s gt nclamp_fire_s and nclamp_end_v lt $vth_n
  let gate_p_done = pclamp_fire_s gt 0 and pclamp_release_s gt pclamp_fire_s and pclamp_end_v lt $vth_p
  let supply_done = settle_s gt 0 and drift_end_v lt band
  if gate_n_done and gate_p_done and supply_done
    let release_us = max(max(nclamp_release_s, pclamp_release_s), settle_s)*1e6
    echo "release_us = $&release_us"
  end
end
