* ------------------------------------------------------------------------------
* ramp_peak.inc   peak supply and clamp current of one ramp
* ------------------------------------------------------------------------------

* Reads supply and clamp, in A, of one ramp transient, and the ramp time
* ramp_us. Every reset starts a new plot, so the supply peak is also added to
* the lists ramp_list and peak_list for ramp_fastest.inc. A peak that can't be
* found is listed as -1 and not printed.
let supply_peak_a = -1
let clamp_peak_a = -1
let supply_peak_a = vecmax(supply)
let clamp_peak_a = vecmax(clamp)

* figures
if supply_peak_a gt 0
  let supply_peak_ma = supply_peak_a*1e3
  echo "supply_at_{$ramp_us}us_ma = $&supply_peak_ma"
end
if clamp_peak_a gt 0
  let clamp_peak_ma = clamp_peak_a*1e3
  echo "clamp_at_{$ramp_us}us_ma = $&clamp_peak_ma"
end

* lists
if supply_peak_a le 0
  let supply_peak_a = -1
end
if $?ramp_list
  set ramp_list = ( $ramp_list $ramp_us )
  set peak_list = ( $peak_list $&supply_peak_a )
else
  set ramp_list = ( $ramp_us )
  set peak_list = ( $&supply_peak_a )
end
