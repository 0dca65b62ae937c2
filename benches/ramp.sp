* esd_pad ramp testbench
* ------------------------------------------------------------------------------
* ramp.sp   supply current of a 0.1 ms power-up
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* die in its package
Xdie   pad_die  vdd_die  vss_die  die
Xppad  pad_b    pad_die  0        pin
Xpvdd  vdd_b    vdd_die  0        pin
Xpvss  0        vss_die  0        pin

* board
Rpad     pad_b  0  1k
Vsupply  vdd_b  0  pwl(0 0 100u {vdd})

.control
set num_threads=1
* The step is capped at 0.5 us, against the 4 us detector time constant, and
* the truncation error control shortens it at any faster event.
tran 20n 150u 0 0.5u uic

* The figure is the whole supply current, so the displacement current of the
* rails, the package and the detector capacitors is included with the clamps.
let supply = -i(vsupply)
meas tran supply_peak max supply from=0 to=150u
let supply_peak_ua = supply_peak * 1e6
print supply_peak_ua
.endc

.end
