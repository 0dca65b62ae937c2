* esd_pad cdm_levels record, one CDM event
* ------------------------------------------------------------------------------
* cdm_level.sp   one CDM event through PAD for the level search
* ------------------------------------------------------------------------------

* The circuit of the cdm bench, with chip decoupling at the supply pins.
* benches/records/cdm_levels.py puts the corner's header and cells after the
* title line, writes event.inc with the event's parameters, and runs the deck
* in its own folder.
.include benches/cdm_fixture.inc

* ------------------------------------------------------------------------------
* Charged die
* ------------------------------------------------------------------------------

.param c_decap = 0

Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  plate    pin
Xpin_vdd  vdd_b    vdd_die  plate    pin
Xpin_vss  vss_b    vss_die  plate    pin
Xplate    vdd_die  vss_die  plate    cdm_plate
Xhead     pad_b    plate    cdm_head
Cdecap    vdd_die  vss_die  {c_decap}

* Sparse, as in the cdm bench. KLU stopped with timestep too small at the
* spark's collapse in the +100 V event at typical, which Sparse runs through.

.control
set num_threads=1
set norefvalue
save v(plate) v(pad_die) v(xdie.vdd_pad) v(xdie.vss_pad) v(xhead.sense)

* event.inc sets vcdm, cdm_split and c_decap with alterparam. The fixture's
* own .param lines would override values given before them.
set event = level
.include event.inc
reset
tran 2p 4n 0 5p

.include benches/cdm_probes.inc
.include benches/measure/cdm_peak.inc

* A transient that gives up early keeps its vectors, so the end time is
* printed for the search to check.
let end_ns = time[length(time) - 1] * 1e9
echo "gate_v = $gate_level"
echo "rail_v = $rail_level"
echo "current_a = $current_level"
echo "end_ns = $&end_ns"
.endc

.end
