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
.include benches/measure/pad_cap.inc
.endc

.end
