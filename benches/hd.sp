* esd_pad hd testbench
* ------------------------------------------------------------------------------
* hd.sp   HD2 and HD3 of the pad at 1 MHz
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* die, package and supply
Xdie   pad_die  vdd_die  vss_die  die
Xppad  pad_b    pad_die  0        pin
Xpvdd  vdd_b    vdd_die  0        pin
Xpvss  vss_b    vss_die  0        pin
Vdd    vdd_b    0        {vdd}
Rvss   vss_b    0        1m

* 2 Vpp test signal from 1 kOhm
Vsig   drive    0        sin({vdd/2} 1 1meg)
Rsig   drive    pad_b    1k

.control
set num_threads=1
set fourgridsize=4096
save pad_die

* The convergence record sets hd_step and hd_reltol from its .spiceinit to
* rerun this deck with a finer step and a tighter tolerance.
if $?hd_step
else
  set hd_step = 0.5n
end
if $?hd_reltol
  option reltol=$hd_reltol
end
* fourier reads the last period. The rail clamps start from their operating
* point and the pad settles in a few ns, so a second period is ample.
tran $hd_step 2u 0 $hd_step

fourier 1meg v(pad_die)
let magnitude = fourier11[1]
let hd2_dbc = 20 * log10(magnitude[2] / magnitude[1])
let hd3_dbc = 20 * log10(magnitude[3] / magnitude[1])
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc

.end
