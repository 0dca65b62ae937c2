* ------------------------------------------------------------------------------
* pad_leak.inc   worst pad current over the pad bias
* ------------------------------------------------------------------------------

* Sweeps Vbias from 0 V to vsupply. Current of either sign counts.
let pad_na = -1
dc vbias 0 $&vsupply 0.05
let leak_na = abs(i(vbias)) * 1e9
let pad_na  = vecmax(leak_na)
if pad_na ge 0
  echo "pad_na = $&pad_na"
end
