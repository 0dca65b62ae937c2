* ------------------------------------------------------------------------------
* clamp_vth.inc   clamp thresholds from a gate sweep
* ------------------------------------------------------------------------------

* The deck places the sweep of vth_fixture.inc, with vth_top, wl_n and wl_p.
* Each threshold is left in vth_n or vth_p, which stays unset when the array
* current never reaches its level.
unset vth_n
unset vth_p
dc vsweep 0 $&vth_top 10m
let id_n = -i(vds_n)
let id_p = -i(vds_p)
let level_n = wl_n*100n
let level_p = wl_p*100n

* A failed measure keeps the value set before it, so both start at -1.
let clamp_n_vth_v = -1
let clamp_p_vth_v = -1
meas dc clamp_n_vth_v when id_n=level_n rise=1
meas dc clamp_p_vth_v when id_p=level_p rise=1
if clamp_n_vth_v gt 0
  set vth_n = "$&clamp_n_vth_v"
end
if clamp_p_vth_v gt 0
  set vth_p = "$&clamp_p_vth_v"
end
