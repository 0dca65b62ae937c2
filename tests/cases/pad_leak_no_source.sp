* esd_pad pad_leak_no_source test case
* ------------------------------------------------------------------------------
* pad_leak_no_source.sp   sweep source not named Vbias
* ------------------------------------------------------------------------------

.csparam vsupply = 3.3

* drive and load
Vpad    drive  0      dc 0
Rdrive  drive  pad    1k
Rload   pad    0      1meg

.control
set num_threads=1
.include benches/measure/pad_leak.inc
.endc

.end
