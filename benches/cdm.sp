* esd_pad cdm testbench
* ------------------------------------------------------------------------------
* cdm.sp   field-induced CDM discharges through PAD
* ------------------------------------------------------------------------------

.include benches/cdm_fixture.inc

* ------------------------------------------------------------------------------
* Charged die
* ------------------------------------------------------------------------------

* The die holds no decoupling beyond the IP's own, and its supply pins float
* with their package. Every node is charged with the die, so the operating
* point is the charged state and no run needs uic.
Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  plate    pin
Xpin_vdd  vdd_b    vdd_die  plate    pin
Xpin_vss  vss_b    vss_die  plate    pin
Xplate    vdd_die  vss_die  plate    cdm_plate
Xhead     pad_b    plate    cdm_head

.control
set num_threads=1
save v(plate) v(pad_die) v(xdie.vdd_pad) v(xdie.vss_pad) v(xhead.sense)

* Each event is one charge level and sign. The gate peak falls near 0.25 ns,
* and at typical the gate is back under 1.3 V by 3 ns.
set event = p250
alterparam vcdm = 250
reset
tran 2p 4n 0 5p
.include benches/cdm_probes.inc
.include benches/measure/cdm_peak.inc

set event = m250
alterparam vcdm = -250
reset
tran 2p 4n 0 5p
.include benches/cdm_probes.inc
.include benches/measure/cdm_peak.inc

set event = p500
alterparam vcdm = 500
reset
tran 2p 4n 0 5p
.include benches/cdm_probes.inc
.include benches/measure/cdm_peak.inc

set event = m500
alterparam vcdm = -500
reset
tran 2p 4n 0 5p
.include benches/cdm_probes.inc
.include benches/measure/cdm_peak.inc

* worst of each level
.include benches/measure/cdm_worst.inc
.endc

.end
