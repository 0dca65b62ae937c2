* ------------------------------------------------------------------------------
* ramp_fastest.inc   fastest supply ramp drawing at most 1 mA
* ------------------------------------------------------------------------------

* Reads ramp_list (us) and peak_list (A), one entry a ramp, in any order. The
* figure is the fastest ramp from which every slower ramp of the lists also
* draws at most 1 mA, so a pass below a failing ramp does not count. Lists of
* unequal length, an entry of -1 or a word in place of a number print
* nothing.
let limit_a = 1m
let ramp_count = 0
let peak_count = 0
foreach entry $ramp_list
  let ramp_count = ramp_count + 1
end
foreach entry $peak_list
  let peak_count = peak_count + 1
end
let valid = ramp_count gt 0 and ramp_count eq peak_count

* slowest ramp over the limit
* Each entry starts at -1, because a failed let keeps the old value.
let slowest_over_us = 0
if valid
  let index = 1
  while index le ramp_count
    let listed_ramp_us = -1
    let listed_peak_a = -1
    let listed_ramp_us = $ramp_list[$&index]
    let listed_peak_a = $peak_list[$&index]
    if listed_ramp_us le 0 or listed_peak_a lt 0
      let valid = 0
    end
    if listed_peak_a gt limit_a and listed_ramp_us gt slowest_over_us
      let slowest_over_us = listed_ramp_us
    end
    let index = index + 1
  end
end

* fastest ramp above it
let safe_ramp_us = -1
if valid
  let index = 1
  while index le ramp_count
    let listed_ramp_us = $ramp_list[$&index]
    let listed_peak_a = $peak_list[$&index]
    if listed_peak_a le limit_a and listed_ramp_us gt slowest_over_us
      if safe_ramp_us lt 0 or listed_ramp_us lt safe_ramp_us
        let safe_ramp_us = listed_ramp_us
      end
    end
    let index = index + 1
  end
end
if valid and safe_ramp_us gt 0
  echo "safe_ramp_us = $&safe_ramp_us"
end
