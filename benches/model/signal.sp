* esd_pad model characterisation, pad capacitance and leakage
* ------------------------------------------------------------------------------
* signal.sp   pad capacitance and pad leakage over 0 V to VDD
* ------------------------------------------------------------------------------

* The model bench puts the corner's header and cells after the title line and
* runs this deck in its own folder, where cap.dat and leak.dat are written.
.include spice/esd_pad.spice

.csparam vsupply = {vdd}

* supply and pad drive
Vdd    vdd   0    {vdd}
Vbias  drive 0    dc 0 ac 1
Rdrive drive pad  50

Xpad   pad   vdd  0    esd_pad

.control
set norefvalue
set wr_singlescale
set wr_vecnames

* capacitance at 100 MHz, as the padcap bench
.include benches/measure/pad_cap.inc
if vecmin(cap) le 0
  echo "signal.sp: an AC step failed, no capacitance written"
  quit 1
end
echo "bias_v cap_ff" > cap.dat
let index = 0
while index lt length(bias)
  let point_bias = bias[index]
  let point_cap  = cap[index]
  echo "$&point_bias $&point_cap" >> cap.dat
  let index = index + 1
end

* leakage into the pad
* 50 Ohm at a few nA moves the pad by far less than a microvolt.
dc vbias 0 $&vsupply 0.1
let pad_a = -i(vbias)
wrdata leak.dat pad_a
.endc

.end
