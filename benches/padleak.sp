* esd_pad padleak testbench
* ------------------------------------------------------------------------------
* padleak.sp   pad leakage over 0 V to VDD
* ------------------------------------------------------------------------------

.include spice/esd_pad.spice

.csparam vsupply = {vdd}

* supply and pad drive
Vdd    vdd   0    {vdd}
Vbias  drive 0    dc 0
Rdrive drive pad  1k

Xpad   pad   vdd  0    esd_pad

.control
set num_threads=1
.include benches/measure/pad_leak.inc
.endc

.end
