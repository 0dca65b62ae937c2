* esd_pad cdm_worst_known test case
* ------------------------------------------------------------------------------
* cdm_worst_known.sp   two levels, larger event first and second
* ------------------------------------------------------------------------------

* At scale 1 the pad reaches 9 V over VSS at 1 ns and VDD reaches 10 V over
* the pad at 3 ns, so the gate peak is 10 V, the rail peak 6 V and the pin
* current peak 5 A, from its negative swing.
.param scale = 1
Vpad   pad   0  PWL(0 0 1n {9*scale}  2n 0 3n {-4*scale} 4n 0)
Vvdd   vdd   0  PWL(0 0 1n {3*scale}  2n 0 3n {6*scale}  4n 0)
Vvss   vss   0  0
Vpin   pin   0  PWL(0 0 1n {-5*scale} 2n 0 3n {3*scale}  4n 0)
Rpad   pad   0  1k
Rvdd   vdd   0  1k
Rpin   pin   0  1k

.control
set num_threads=1
set event = p250
alterparam scale = 1
reset
tran 10p 4n
let pad_v = v(pad)
let vdd_v = v(vdd)
let vss_v = v(vss)
let pin_a = v(pin)
.include benches/measure/cdm_peak.inc

set event = m250
alterparam scale = 0.5
reset
tran 10p 4n
let pad_v = v(pad)
let vdd_v = v(vdd)
let vss_v = v(vss)
let pin_a = v(pin)
.include benches/measure/cdm_peak.inc

set event = p500
alterparam scale = 0.5
reset
tran 10p 4n
let pad_v = v(pad)
let vdd_v = v(vdd)
let vss_v = v(vss)
let pin_a = v(pin)
.include benches/measure/cdm_peak.inc

set event = m500
alterparam scale = 1
reset
tran 10p 4n
let pad_v = v(pad)
let vdd_v = v(vdd)
let vss_v = v(vss)
let pin_a = v(pin)
.include benches/measure/cdm_peak.inc

.include benches/measure/cdm_worst.inc
.endc

.end
