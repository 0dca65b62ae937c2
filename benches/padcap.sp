* esd_pad padcap testbench
* ------------------------------------------------------------------------------
* padcap.sp   pad capacitance over 0 V to VDD
* ------------------------------------------------------------------------------

.include spice/esd_pad.spice

.csparam vsupply = {vdd}

* supply and pad drive
Vdd    vdd   0    {vdd}
Vbias  drive 0    dc 0 ac 1
Rdrive drive pad  50

Xpad   pad   vdd  0    esd_pad

.control
set num_threads=1
let freq  = 100e6
let steps = floor(vsupply / 0.1 + 1e-6) + 1
let cap   = vector(steps)
let bias  = vector(steps)

* bias sweep
* The admittance is read at the pad node, so the 50 Ohm drive drops out.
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
let cap_max_ff  = vecmax(cap)
let cap_min_ff  = vecmin(cap)
let cap_mean_ff = mean(cap)
let dev_high = cap_max_ff - cap_mean_ff
let dev_low  = cap_mean_ff - cap_min_ff
let cap_dev_pct = 50 * (dev_high + dev_low + abs(dev_high - dev_low)) / cap_mean_ff
print bias cap
echo "cap_max_ff = $&cap_max_ff"
echo "cap_min_ff = $&cap_min_ff"
echo "cap_mean_ff = $&cap_mean_ff"
echo "cap_dev_pct = $&cap_dev_pct"
.endc

.end
