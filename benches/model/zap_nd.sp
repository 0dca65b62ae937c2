* esd_pad model bench, transistor ND zap
* ------------------------------------------------------------------------------
* zap_nd.sp   negative 2 kV zap on PAD against VDD, first 100 ns
* ------------------------------------------------------------------------------

* The circuit of the hbm_nd bench. The model bench puts the corner's header and
* cells after the title line and runs this deck in its own folder, where
* zap_nd_transistor.dat is written. The peak falls near 17 ns.
.include benches/hbm_fixture.inc

* KLU and the 1 ns step as in zap_ps.sp
.option klu

Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  0        pin
Xpin_vdd  vdd_b    vdd_die  0        pin
Xpin_vss  vss_b    vss_die  0        pin
Rvdd      vdd_b    0        1m
Rvss      vss_b    0        1G
Xzap      pad_b    0        hbm  vzap=-2000

.control
set norefvalue
set wr_singlescale
set wr_vecnames
save v(pad_die) v(xdie.vdd_pad) v(vdd_die) v(vss_die)
tran 0.1n 100n 0 1n uic

* VDD over the pad, positive in this zap
let nd_v   = v(xdie.vdd_pad) - v(pad_die)
let rail_v = v(vdd_die) - v(vss_die)
wrdata zap_nd_transistor.dat nd_v rail_v
.endc

.end
