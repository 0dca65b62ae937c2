* esd_pad pad_cap_low test case
* ------------------------------------------------------------------------------
* pad_cap_low.sp   40 fF added below 2.45 V, low side deviates most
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
Bswitch extra  0      i = v(extra) * (v(pad) < 2.45 ? 1 : 1e-12)

.control
set num_threads=1
.include benches/measure/pad_cap.inc
.endc

.end
