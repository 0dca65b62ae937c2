* esd_pad pad_cap_no_pad test case
* ------------------------------------------------------------------------------
* pad_cap_no_pad.sp   pad node missing, no capacitance can be read
* ------------------------------------------------------------------------------

.csparam vsupply = 3.3

* drive into a node not named pad
Vbias   drive  0     dc 0 ac 1
Rdrive  drive  pin   50
Cfixed  pin    0     400f

.control
set num_threads=1
.include benches/measure/pad_cap.inc
.endc

.end
