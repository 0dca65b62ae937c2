* esd_pad clamp_on_no_threshold test case
* ------------------------------------------------------------------------------
* clamp_on_no_threshold.sp   no NMOS threshold from the sweep
* ------------------------------------------------------------------------------

* HBM current as a voltage, 2 A peak with a dip, 1.8 A first reached at 9 ns
Vzap    zap     0  pwl(0 0  10n 2  15n 1.5  20n 1.95  1u 0)

* gates
Vgate_n gate_n  0  pwl(0 0  2n 2  500n 2  520n 0)
* PMOS gate falls through 0.65 V at 713.5 ns
Vgate_p gate_p  0  pwl(0 0  2n 2  700n 2  720n 0)

.control
set num_threads=1
unset vth_n
set vth_p = 0.65
tran 1n 1u
let izap = v(zap)
let vgate_n = v(gate_n)
let vgate_p = v(gate_p)
.include benches/measure/clamp_on.inc
.endc

.end
