* ------------------------------------------------------------------------------
* pad_cap.inc   pad capacitance at 100 MHz over the pad bias
* ------------------------------------------------------------------------------

* The deck drives node pad from Vbias (dc, ac 1) through 50 Ohm at node drive,
* and vsupply sets the top of the sweep.
let freq  = 100e6
let steps = floor(vsupply / 0.1 + 1e-6) + 1
let bias  = vector(steps)
let cap   = vector(steps) * 0 - 1

* bias sweep
* The admittance is read at the pad node, so the 50 Ohm drive drops out. A step
* whose analysis fails keeps its -1, and no figure is printed then.
let index = 0
while index lt steps
  let bias[index] = index * 0.1
  alter vbias dc = bias[index]
  ac lin 1 100meg 100meg
  let admittance = (v(drive) - v(pad)) / 50 / v(pad)
  let cap[index] = imag(admittance) / (2 * pi * freq) * 1e15
  destroy
  let index = index + 1
end

* figures
print bias cap
if vecmin(cap) gt 0
  let cap_max_ff  = vecmax(cap)
  let cap_min_ff  = vecmin(cap)
  let cap_mean_ff = mean(cap)
  let dev_high = cap_max_ff - cap_mean_ff
  let dev_low  = cap_mean_ff - cap_min_ff
  let cap_dev_pct = 50 * (dev_high + dev_low + abs(dev_high - dev_low)) / cap_mean_ff
  echo "cap_max_ff = $&cap_max_ff"
  echo "cap_min_ff = $&cap_min_ff"
  echo "cap_mean_ff = $&cap_mean_ff"
  echo "cap_dev_pct = $&cap_dev_pct"
end
