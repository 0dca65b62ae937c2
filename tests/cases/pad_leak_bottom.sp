* esd_pad pad_leak_bottom test case
* ------------------------------------------------------------------------------
* pad_leak_bottom.sp   1 MOhm to 5 V, worst at 0 V and of the other sign
* ------------------------------------------------------------------------------

.csparam vsupply = 3.3

* drive and load
Vbias   drive  0      dc 0
Rdrive  drive  pad    1k
Rload   pad    high   1meg
Vhigh   high   0      5

.control
set num_threads=1
.include benches/measure/pad_leak.inc
.endc

.end
