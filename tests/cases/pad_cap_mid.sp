* esd_pad pad_cap_mid test case
* ------------------------------------------------------------------------------
* pad_cap_mid.sp   40 fF added above mid-bias
* ------------------------------------------------------------------------------

.csparam vsupply = 3.3

* drive
Vbias   drive  0      dc 0 ac 1
Rdrive  drive  pad    50

* 400 fF, and 40 fF that a switch adds
* The switch is a conductance of 1 S or 1 pS set by the pad bias, because
* ngspice treats an S switch as open in AC analysis.
Cfixed  pad    0      400f
Cextra  pad    extra  40f
Bswitch extra  0      i = v(extra) * (v(pad) > 1.65 ? 1 : 1e-12)

.control
set num_threads=1
.include benches/measure/pad_cap.inc
.endc

.end
