* ------------------------------------------------------------------------------
* cdm_fixture.inc   field-induced CDM tester and charged die
* ------------------------------------------------------------------------------

* The die and the package pins are those of the HBM fixture.
.include benches/hbm_fixture.inc

* ------------------------------------------------------------------------------
* Charge on the die
* ------------------------------------------------------------------------------

* A positive charge sits mostly in the p-substrate and a negative one mostly
* in the n-wells, so the 4 pF side is VSS for a positive event and VDD for a
* negative one, with 1 pF on the other rail. The level is vcdm, and
* cdm_split = -1 reverses the split for the records. With the 0.5 pF of the pin the charged device is 5.5 pF.
.param vcdm        = 500
.param cdm_split   = 1
.param cdm_sign    = {vcdm * cdm_split > 0 ? 1 : -1}
.param c_vss_plate = {cdm_sign > 0 ? 4p : 1p}
.param c_vdd_plate = {cdm_sign > 0 ? 1p : 4p}

* The simulation runs in the frame of the die, which sits at 0 V while the
* field plate and the tester ground are driven to -vcdm. A die charged to
* 500 V fails its operating point, and one at 0 V solves at once, while every
* device sees the same voltages. The resistors hold the die for the operating
* point and pass 5 uA at most in the discharge.
.subckt cdm_plate vdd_die vss_die plate
Vplate      plate    0       {-vcdm}
Cvss_plate  vss_die  plate   {c_vss_plate}
Cvdd_plate  vdd_die  plate   {c_vdd_plate}
Rhold_vss   vss_die  0       100Meg
Rhold_vdd   vdd_die  0       100Meg
.ends cdm_plate

* ------------------------------------------------------------------------------
* Discharge head
* ------------------------------------------------------------------------------

* The spark is a source that holds the charge level across the gap until it
* collapses to zero over 50 ps at 100 ps, so the operating point is the charged
* die and the loop is closed after it. The loop is 97.2 Ohm with the pin. Into
* a short at 500 V it gives a first peak of 5.02 A, a 10-90% rise of 124 ps and
* 0.40 ns at half height (test case cdm_source_short). These targets are this
* project's calibration within the ranges published for the small verification
* module of ANSI/ESDA/JEDEC JS-002, whose waveform tables were not available.
* The current out of the pin is v(NAME.sense, plate) over 1 Ohm.
.subckt cdm_head pin plate
Vspark  pin    spark  PWL(0 {vcdm} 100p {vcdm} 150p 0)
Rspark  spark  pogo   96
Lpogo   pogo   sense  1n
Rsense  sense  plate  1
.ends cdm_head
