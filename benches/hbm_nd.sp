* esd_pad hbm_nd testbench
* ------------------------------------------------------------------------------
* hbm_nd.sp   ND-mode HBM zap of the pad
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* die, package and tester
Xdie   pad_die  vdd_die  vss_die  die
Xppad  pad_b    pad_die  0        pin
Xpvdd  vdd_b    vdd_die  0        pin
Xpvss  vss_b    vss_die  0        pin
Rvdd   vdd_b    0        1m
Rvss   vss_b    0        1G
Xzap   pad_b    0        hbm      vzap=-2000

.control
set num_threads=1
save pad_die vdd_die vss_die xdie.vdd_pad
tran 0.2n 400n uic

let vpad  = v(xdie.vdd_pad) - v(pad_die)
let vrail = v(vdd_die) - v(vss_die)
let peak_v = vecmax(vpad)
let rail_v = vecmax(vrail)
echo "peak_v = $&peak_v"
echo "rail_v = $&rail_v"
.endc

.end
