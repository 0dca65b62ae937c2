* esd_pad clamp_release_n test case
* ------------------------------------------------------------------------------
* clamp_release_n.sp   NMOS gate released last, at 8 us
* ------------------------------------------------------------------------------

.csparam supply = 3.3

* gates, thresholds 0.6 V and 0.65 V
* falls through 0.6 V at 4.4 us, turns on again and falls at 8 us
Vgate_n  gate_n  0  pwl(0 0  10n 2  3u 2  5u 0  5.5u 0  6u 2  6.6u 2  8.6u 0)
Vgate_p  gate_p  0  pwl(0 0  10n 2  3.65u 2  5.65u 0)

* VDD over VSS, band of 33 mV around 3.3 V
* overshoot to 3.5 V at 1 us, back in the band at 6.01 us
Vrail    rail    0  pwl(0 0  10n 3.3  1u 3.5  7u 3.3)

.control
set num_threads=1
set vth_n = 0.6
set vth_p = 0.65
tran 10n 12u
let vgate_n = v(gate_n)
let vgate_p = v(gate_p)
let vrail = v(rail)
.include benches/measure/clamp_release.inc
.endc

.end
