* esd_pad pad_cap_mid_sw test case
* ------------------------------------------------------------------------------
* pad_cap_mid_sw.sp   40 fF added above mid-bias by an S switch
* ------------------------------------------------------------------------------

.csparam vsupply = 3.3

* drive
Vbias   drive  0      dc 0 ac 1
Rdrive  drive  pad    50

* 400 fF, and 40 fF that the switch adds
Cfixed  pad    0      400f
Cextra  pad    extra  40f
Sextra  extra  0      pad  0  above
.model  above  sw  vt=1.65 vh=0 ron=1 roff=1e12

.control
set num_threads=1
.include benches/measure/pad_cap.inc
.endc

.end
