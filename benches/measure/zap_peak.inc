* ------------------------------------------------------------------------------
* zap_peak.inc   peak pad voltage of a PS or ND zap
* ------------------------------------------------------------------------------

* The deck sets zap_mode to ps or nd and gives the pad cell nodes as pad_v,
* with vss_v for PS or vdd_v for ND. Any other mode prints no peak.

* PS, pad over VSS
strcmp zap_ps $zap_mode ps
if $zap_ps eq 0
  let vpad = pad_v - vss_v
  meas tran peak_v max vpad
end

* ND, VDD over pad
strcmp zap_nd $zap_mode nd
if $zap_nd eq 0
  let vpad = vdd_v - pad_v
  meas tran peak_v max vpad
end
