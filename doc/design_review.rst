.. ----------------------------------------------------------------------------
.. design_review.rst   failing cases found against the plan
.. ----------------------------------------------------------------------------

=====================
esd_pad design review
=====================

1. Findings
===========

Each case below was found by reading the plan against the specification and the locked limits, and was checked by hand or with a short run before the circuit was built or changed. The table gives the failing case, its severity, the fix or the reason for none, and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pad devices cannot carry 1.33 A inside the 7 V PS and ND budget. The sg13_hv card adds a bulk resistance network in series with each drain junction, so a 600 um device drops 7.5 V to 10.6 V at 1.33 A.
     - high
     - Pad devices are sized to the capacitance budget. ps_peak and nd_peak stay open with their best figure, and the main function row is the rail voltage at the clamp. A record gives the highest HBM level that holds 7 V.
     - hbm_ps, hbm_nd, the pad_drop and hbm_sweep records
   * - 2
     - The detectors release before 500 ns at fast_hot, because the rail falls with the 150 ns HBM tail and the sense node reaches the inverter threshold after 0.3 to 0.5 RC.
     - high
     - Typical RC raised to 4 us (1 MOhm rhigh, 4 pF including the inverter gate).
     - hbm_ps (nclamp_on, pclamp_on), 10 mismatch samples a corner
   * - 3
     - The clamp gates are 5 pF and 7 pF, two to three times the load the first inverters were sized for, so clamp_p joins late at slow_cold.
     - medium
     - Inverters widened to 120 um and 40 um, inverter input counted in C. Both were doubled again with the clamps (design notes, section 2).
     - hbm_ps at slow_cold and fast_hot, gate voltage at 10 ns
   * - 4
     - A powered PS zap raises VDD by only about 0.6 V and fires neither detector, so a release measure would read a stale value.
     - medium
     - The powered event is a hot plug from 0 V to VDD in 10 ns. The bench fails when a gate never crosses its threshold.
     - zap (release_us)
   * - 5
     - Judging the PMOS clamp by its absolute gate voltage counts a released gate as on while VDD collapses after the zap.
     - medium
     - Both gates are judged gate-to-source at the rail clamp.
     - hbm_ps (pclamp_on)
   * - 6
     - A 550 um pad pair leaks 15 nA at fast_hot and 85 C, close to the 20 nA limit, so leakage also caps the pad width.
     - medium
     - Pad width and length are set by padcap, padleak and hbm_ps together.
     - padleak at 85 C at every corner
   * - 7
     - rhigh spread and mismatch figures in the plan were off (1.58 for 1.60, 5% for 0.5%).
     - low
     - Figures corrected. Both errors were on the safe side.
     - none needed
   * - 8
     - The protect row passes however weak the pad devices are. With 100 um pad devices the rail clamps still hold the rail near 3 V, both on-time rows pass, capacitance and leakage improve, and only the open ps_peak and nd_peak rows would move.
     - high
     - Shown at typical with 100 um pad devices: rail 2.10 V, pad 16.5 V to 18.3 V. The zap bench prints the on-die pad voltage of each mode (PS, NS, PD, ND), and rows of the project's own configuration hold each to 5% above its figure recorded at each corner.
     - zap rows ps_pad, ns_pad, pd_pad and nd_pad at each corner, fault narrow_pad_devices
   * - 9
     - After layout, a capacitance-only extraction drops the metal resistance of the discharge path, so the HBM peaks would read low once the estimated loads leave the SPICE levels.
     - medium
     - The series resistances of the pad route, finger straps and clamp buses stay in esd_pad.spice and rail_clamp.spice as resistors computed from the drawn metal. Only the capacitive estimates leave once a cell is drawn. The rule is written in both files.
     - esd_pad.spice and rail_clamp.spice, each resistor with its calculation
   * - B1
     - The pad devices were netlisted as one instance with ng fingers, which the kit's junction model linearises above imax once for the whole device, while extraction gives one instance per finger. At 1.33 A MP_PAD dropped 9.28 V in the first form and 5.48 V per finger, so the PS and ND peaks, the sizing attempts and the pad rows all described a circuit that is never built.
     - high
     - The schematic now holds one instance per 10 um finger with the drawn drain area and perimeter and pre_layout=0, as extraction gives them. The sizing attempts were redone on that form with both cells extracted, and the pad rows and records re-recorded on the extraction.
     - pad_drop record, hbm_ps and hbm_nd with both cells extracted, design notes sections 8 and 10
   * - B2
     - With the layout key of pad_devices set, a fault patched into its schematic alone is never simulated, so the gate-on-VSS and narrow pad device faults would pass their rows.
     - high
     - Both faults patch layout/pad_devices.tcl and xschem/pad_devices.sch together, and their build is ``make netlists layouts``. The clamp_n gate strap fault patches layout/clamp_n.tcl and must fail LVS.
     - the faults group of ``signoff run`` on esd_pad.toml and clamp_n.toml
   * - B3
     - A drain via stack over the top 40% of each finger gives 0.15 Ohm to 0.2 Ohm per device, above the whole route estimate, and a 0.26 um Metal1 strip carries about 100 mA/um against the 30 mA/um rule.
     - medium
     - Contacts and Via1 run along the whole drain finger into a Metal2 strap, with a via stack on every drain strip up to TopMetal1. The source strips, first left on the generator's 0.26 um Metal1 (51 mA/um in MP_PAD, 126 mA/um in MN_PAD), were redrawn as merged straps of two-finger units, widened in steps to 29.8 mA/um at most, and the finger counts came down to fit 600 fF (design notes, sections 10 and 11). Each drawn path is computed as cuts times resistance per cut plus squares times sheet resistance and kept as a resistor.
     - Rroute, Rstrap_vdd, Rstrap_vss, Rcell_vdd_n, Rcell_vss_n and Rstrap_n with their calculations
   * - M1
     - A DC sweep of the rail clamp current leaves both detectors at rest, so their inverters hold the clamps off and the model would be fitted to a clamp that never conducts in a zap.
     - high
     - The model bench drives the die of the HBM fixture with a current ramp of 1.5 A in 20 ns, as steep as the HBM rise, which holds both gates at the rail as a zap does.
     - model bench (curves.sp), fit_clamp_rms_mv and ps_error_pct at each corner
   * - M2
     - The die node is 0.6 pF against a path of about 4 Ohm, a time constant of about 2.4 ps, which an explicit step of 1 ps integrates unstably or not at all.
     - high
     - The die node is stepped by backward Euler, solving the path current in each step against the monotone die curve, and its voltage is then taken from the pin current by KCL.
     - tests zap_resistor_ps, zap_capacitor_ps and zap_law_ps of ``make check-model``
   * - M3
     - The C(V) cubic is fitted over 0 V to VDD and runs away at the 8 V of a zap, where it can turn negative.
     - medium
     - C(V) is held at its end values outside the fitted range, and the model stops on a capacitance that is not positive across that range.
     - tests harness_poly and load_bad_cap of ``make check-model``
   * - M4
     - With the standard package the pins barely move the zap waveform, so a doubled or halved package inductance or resistance passed every zap test.
     - low
     - The fixed-resistor zap is repeated with a heavy package (100 Ohm, 2 uH per pin) against the closed form of the series RLC discharge.
     - test zap_package_ps of ``make check-model``
   * - C1
     - Neither pad device had a second guard ring. A latch-up injection (the pad about 100 mA beyond a rail) forward-biases a pad junction, and its minority carriers had no collector before the next cell. The kit's layout rules (section 7.2.1) ask for double rings at pad-connected devices, and the kit's DRC deck does not check latch-up.
     - high
     - An n-well ring with n-tap at VDD around MN_PAD's p-tap ring and a p-tap ring at VSS around MP_PAD's n-well, both with two contact rows all round, strapped to the far rail bus by side trunks kept 8 um from the pad (design notes, section 17). The datasheet gives the keep-out distance.
     - DRC and LVS of pad_devices.toml, the cell picture and its ring detail
   * - C2
     - The main figure held by 0.2 fF at the slow-hot crossing, and only at the kit's nominal metal capacitance. About 270 fF of the 599.8 fF was wiring, and the kit's high-capacitance extraction put it at 632.9 fF.
     - high
     - Budget written line by line, then a TopMetal2 bond pad (19.7 fF), top metals on the rail buses that buy back pad voltage margin, and two fingers off each device (design notes, sections 16 and 19). 597.6 fF on the high-capacitance extraction and 566.6 fF nominal at the slow-hot crossing.
     - pad_devices_hc.toml (pad_cap at four corners), pad_cap_slow_hot, ``make cap-max``
   * - C3
     - The rail clamps fire on any supply ramp faster than about 25 us (1.85 A at a 10 us ramp, slow_cold), and a hot plug through 0.1 Ohm holds them at 2.5 A for about 7 us.
     - medium
     - Not changed in the circuit. The fastest ramp that draws at most 1 mA (25 us at the locked corners, 100 us over the crossings, set by fast_hot_wcs) and the hot plug are recorded and stated as application limits in the datasheet. Shortening the detector RC and checking the clamp metal against the hot plug are left to the drawing of the rail clamp.
     - ``make supply-ramp``, ``make supply-ramp-crossings``, design notes section 18, datasheet section 3.1
   * - C4
     - Rows run with pad_devices and clamp_n extracted and clamp_p, trigger_n and trigger_p from their schematics were called extracted, while the sign-off report called them met on the schematic.
     - medium
     - Every figure of the README, the datasheet and the design notes names what was extracted and what came from schematics. Only the pad capacitance and pad leakage rows, whose benches hold the pad cell alone, are called extracted.
     - the results tables, read against the sign-off report
   * - C5
     - The model agreement row cannot catch a gross model error. With the rail resistance left out of the model the PS peak error is 7.6%, inside the 10% of model_agreement, and only the PS peak is judged.
     - medium
     - The model bench runs the transistor and model ND zaps beside the PS ones. ps_error and nd_error hold both peak errors to 2%, and ps_wave and nd_wave hold the rms difference of each zap waveform over 2 ns to 100 ns to 100 mV. The planted fault model_no_rail_resistance, the model without its rail resistance, fails ps_error with 7.57% at typical, 7.01% at slow_cold and 7.91% at fast_hot (model bench on a patched copy, design notes, section 24).
     - model bench (ps_error, nd_error, ps_wave, nd_wave), fault model_no_rail_resistance, tests/fit/run and tests/model/run
   * - C6
     - Lesser points: clamp_p carried no metal resistance, the path resistors stayed at typical metal at every corner, ``make`` printed rows pinned to other corners as judged at typical, the known miss pad_cap_mid_sw passed whatever its failure, one fit test drew its data from the law that it fits, and parts of the datasheet were stale.
     - low
     - clamp_p's metal estimated from clamp_n's plan (Rcell_vdd_p, Rcell_vss_p), every path resistor follows metal_corner, ``make`` prints a row only where it is judged at typical and ends with a tally, the known miss must read its documented 400 fF, the leakage fit is checked against a transistor table, and the datasheet items were brought in line.
     - the pad voltage rows at every corner, ``make check-summary``, ``make check-measure``, ``make check-fit``
   * - D4
     - The capacitance budget of the margin did not close on its levers: 661.9 fF at the slow-hot crossing with the wiring at its specified maximum, and TopMetal1 under the bond pad was taken as about 15 fF.
     - medium
     - Judged on the kit's own high-capacitance extraction. TopMetal1 under the opening alone gave back 0.7 fF, because its inner edge then fringes to the substrate, so the whole TopMetal1 of the pad went instead (design notes, sections 16 and 19). The bound with every metal at its maximum is recorded, 623.9 fF, and not held by a row.
     - pad_devices_hc.toml, ``make cap-max``
   * - D1
     - A CDM discharge reaches the protected gate on the pad. In a negative event the current reaches the charged VSS network through MP_PAD, the VDD rail and a rail clamp whose detector has not turned on in the first few hundred picoseconds. The cdm bench put 15.56 V across the gate at 250 V and 24.58 V at 500 V at typical on the present pad, with the pad cell's VDD-VSS at 8.42 V.
     - high
     - The local clamp pad_clamp (2000 um gate-coupled hv NMOS, 4 pF and 200 Ohm) holds the pad cell's VDD-VSS to 4.79 V to 4.93 V at 500 V, met by the project row cdm_rail, and takes 2 V to 4 V off the gate. The gate rows stay unmet (13.58 V and 20.96 V at typical): the pad device drop at the CDM current sets them. Three secondary-stage attempts are recorded, and the one that holds 7 V adds 52 fF, which the pad capacitance rows cannot take (design notes, section 25). Both gate rows stand in signoff/pending with their figures. The datasheet states that the kit's models have no snapback.
     - cdm bench (cdm_gate_250, cdm_gate_500, cdm_rail) at every corner, fault pad_clamp_open, ``make cdm-levels``, records/attempts/cdm_secondary_*.rst
   * - E1
     - The threshold fixture doubled the CPU time of every HBM deck. Each zap, hbm_ps and hbm_nd run carried a second clamp_n (400 extracted devices) and clamp_p for the DC sweep of the thresholds, evaluated at every step of the transients, and a clean CI run took 153 CPU minutes on one machine of the kind.
     - high
     - The fixture sits in an ``.if`` block that the deck drops by alterparam and reset after the sweep, so the thresholds are still measured in the same run on the same cells. The HBM and zap decks also solve with KLU, each zap ends at 100 ns and the hd run at 2 us. Every figure of the sign-off report stayed within 0.03% (design notes, section 23).
     - ``make cpu-profile``, the ten largest runs printed by .ci/run, the CI run on two cores
   * - E2
     - The path resistors counted the cuts of the wider drawing. Rroute counted 783 contacts and 648 of each via where the 52-finger MN_PAD has 754 and 624, MP_PAD's sources, ring and bar were stale too, and the pad's TopMetal2 was left out, so Rroute read 7 mOhm low at the high-end metal.
     - medium
     - Every count is a named parameter, measured on the built GDS by layout/count_cuts.py. The end straps count as half and Rroute adds the pad's TopMetal2. The zap rows were rerun at slow_cold and at the slow-hot crossing, and every row still holds (design notes, section 22).
     - ``make check-cuts``, the zap rows at slow_cold and slow-hot
   * - E3
     - The lock named its out-of-reach records as sentences, which signoff reads as files, so ps_peak and nd_peak could not stand at a release.
     - medium
     - The lock names three records under records/attempts/, written from design notes 10 and 11. The sign-off report shows both rows as unmet and out of reach.
     - the spec group of ``signoff run signoff/esd_pad.toml``
   * - F1
     - A die charged to the CDM level failed its operating point, so the event could not start from the charged state.
     - medium
     - The fixture holds the die at 0 V and drives the field plate to minus the level, which gives the same charge on each network and the same discharge (design notes, section 25).
     - cdm bench, test case cdm_source_short
   * - F2
     - KLU stopped with "timestep too small" at the spark's collapse in a +100 V event of the level search.
     - medium
     - The cdm bench and the level deck keep the default solver, which runs through every event at every corner.
     - cdm bench, ``make cdm-levels``
   * - F3
     - The local clamp placed inside esd_pad broke the padcap bench of pad_devices.toml and pad_devices_hc.toml, which list only the drawn pad cell, on the unknown subcircuit pad_clamp.
     - high
     - The clamp sits in the die of the benches across the pad cell's rails, with the same CDM figures to 1 mV.
     - padcap of pad_devices.toml and pad_devices_hc.toml in CI
   * - F4
     - The widest secondary stage that fits the pad capacitance (500 Ohm and a 2 x 1 um pair) leaves 0.23 fF at the slow-hot crossing on the high-capacitance extraction before its drawn route, adds 22% to the input noise with a 1 kOhm source, and leaves the gate at 15.3 V at 500 V.
     - medium
     - Not kept: it does not meet a row, and its route would exceed the capacitance left. Its figures stand in its record for a chip with room for more pad capacitance.
     - records/attempts/cdm_secondary_small.rst, design notes, section 25.5
