* esd_pad pad_leak_top test case
* ------------------------------------------------------------------------------
* pad_leak_top.sp   1 MOhm to ground, worst at the top bias
* ------------------------------------------------------------------------------

.csparam vsupply = 3.3

* drive and load
Vbias   drive  0      dc 0
Rdrive  drive  pad    1k
Rload   pad    0      1meg

.control
set num_threads=1
.include benches/measure/pad_leak.inc
.endc

.end
