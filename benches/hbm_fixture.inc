* ------------------------------------------------------------------------------
* hbm_fixture.inc   HBM tester, package and on-die rails
* ------------------------------------------------------------------------------

.include spice/esd_pad.spice
.include spice/rail_clamp.spice

* ------------------------------------------------------------------------------
* Die
* ------------------------------------------------------------------------------

* Supply pins land at the rail clamp, and the pad cell reaches it over 0.5 Ohm
* of rail on each side. The protected input is the gate of one hv NMOS.
.subckt die pad_die vdd_die vss_die
Xpad       pad_die  vdd_pad  vss_pad  esd_pad
Rrail_vdd  vdd_pad  vdd_die  0.5
Rrail_vss  vss_die  vss_pad  0.5
Xrail      vdd_die  vss_die  rail_clamp
Xinput     vss_pad  pad_die  vss_pad  vss_pad  sg13_hv_nmos w=10u l=0.45u ng=1

* The local clamp sits on the rail buses beside the pad cell and holds
* VDD-VSS in a CDM event, before the rail clamp's detector turns on. It is
* placed here rather than in esd_pad, so that the benches of the pad cell
* alone keep to its drawn cell. It carries about 1 A for under a nanosecond,
* so its bus taps are left out.
Xlocal     vdd_pad  vss_pad  pad_clamp
.ends die

* ------------------------------------------------------------------------------
* Package pin
* ------------------------------------------------------------------------------

.subckt pin board die tester_gnd
Rpin   board  mid         0.2
Lpin   mid    die         2n
Cpin   board  tester_gnd  0.5p
.ends pin

* ------------------------------------------------------------------------------
* HBM source
* ------------------------------------------------------------------------------

* The 100 pF store starts charged to vzap, so every zap runs with uic. L and R
* give a 7.9 ns 10-90% rise into a short (test case hbm_source_short). The
* current is i(l.xNAME.lhbm).
.subckt hbm out tester_gnd params: vzap=2000
Chbm   store  tester_gnd  100p  ic={vzap}
Rhbm   store  mid         1.5k
Lhbm   mid    out         6.8u
.ends hbm
