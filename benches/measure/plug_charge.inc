* ------------------------------------------------------------------------------
* plug_charge.inc   supply current and clamp charge of a hot plug
* ------------------------------------------------------------------------------

* Reads supply and clamp, in A, of the hot-plug transient. Every figure starts
* at -1, because a failed measure or let keeps the old value.

* peaks
let plug_supply_peak_a = -1
let plug_clamp_peak_a = -1
let plug_supply_peak_a = vecmax(supply)
let plug_clamp_peak_a = vecmax(clamp)
if plug_supply_peak_a gt 0
  echo "plug_supply_peak_a = $&plug_supply_peak_a"
end
if plug_clamp_peak_a gt 0
  echo "plug_clamp_peak_a = $&plug_clamp_peak_a"
end

* time above 10% of the supply peak
* The time runs from the first rise through that level to the last fall, and
* is printed only when the current ended below it.
let plug_rise_s = -1
let plug_fall_s = -1
if plug_supply_peak_a gt 0
  let level = 0.1*plug_supply_peak_a
  let last = length(supply) - 1
  let supply_end_a = supply[last]
  meas tran plug_rise_s when supply=level rise=1
  meas tran plug_fall_s when supply=level fall=last
  if plug_rise_s ge 0 and plug_fall_s gt plug_rise_s and supply_end_a lt level
    let plug_on_us = (plug_fall_s - plug_rise_s)*1e6
    echo "plug_on_us = $&plug_on_us"
  end
end

* clamp charge over the run
* A run cut short would understate it, so it is printed only when the clamp
* current ended below 10% of its peak.
let plug_charge_c = -1
if plug_clamp_peak_a gt 0
  let charge = integ(clamp)
  let last = length(clamp) - 1
  let plug_charge_c = charge[last]
  let clamp_end_a = clamp[last]
  if plug_charge_c gt 0 and clamp_end_a lt 0.1*plug_clamp_peak_a
    let plug_charge_uc = plug_charge_c*1e6
    echo "plug_charge_uc = $&plug_charge_uc"
  end
end
