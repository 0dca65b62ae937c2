* esd_pad leakage testbench
* ------------------------------------------------------------------------------
* leakage.sp   supply current at VDD, pad at mid-rail
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* die in its package
Xdie   pad_die  vdd_die  vss_die  die
Xppad  pad_b    pad_die  0        pin
Xpvdd  vdd_b    vdd_die  0        pin
Xpvss  0        vss_die  0        pin

* board
Vpad     pad_src  0      pwl(0 0 100u {vdd/2})
Rpad     pad_src  pad_b  1k
Vsupply  vdd_b    0      pwl(0 0 100u {vdd})

.control
set num_threads=1
tran 20n 300u 0 1u uic

* Read from a transient, because a failed operating point would pass silently.
* The window starts 150 us after the ramp, past 30 detector time constants.
let supply = -i(vsupply)
meas tran supply_avg avg supply from=250u to=300u
let supply_ua = supply_avg * 1e6
print supply_ua
.endc

.end
