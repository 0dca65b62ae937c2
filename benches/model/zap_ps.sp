* esd_pad model bench, transistor PS zap
* ------------------------------------------------------------------------------
* zap_ps.sp   positive 2 kV zap on PAD, first 100 ns
* ------------------------------------------------------------------------------

* The circuit of the hbm_ps bench. The model bench puts the corner's header and
* cells after the title line and runs this deck in its own folder, where
* zap_transistor.dat is written. The peak falls near 16 ns.
.include benches/hbm_fixture.inc

* KLU as in hbm_ps. The step is held to 1 ns so that the 20 ns steps of the
* tail do not bend the waveform that agreement.py interpolates.
.option klu

Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  0        pin
Xpin_vdd  vdd_b    vdd_die  0        pin
Xpin_vss  vss_b    vss_die  0        pin
Rpad      pad_b    0        1G
Rvdd      vdd_b    0        1G
Rvss      vss_b    0        1m
Xzap      pad_b    0        hbm  vzap=2000

.control
set norefvalue
set wr_singlescale
set wr_vecnames
save v(pad_die) v(xdie.vss_pad) v(vdd_die) v(vss_die) v(xdie.xrail.gate_n) v(xdie.xrail.gate_p)
tran 0.1n 100n 0 1n uic

let pad_v    = v(pad_die) - v(xdie.vss_pad)
let rail_v   = v(vdd_die) - v(vss_die)
let gate_n_v = v(xdie.xrail.gate_n) - v(vss_die)
let gate_p_v = v(vdd_die) - v(xdie.xrail.gate_p)
wrdata zap_transistor.dat pad_v rail_v gate_n_v gate_p_v
.endc

.end
