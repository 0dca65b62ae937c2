.. ----------------------------------------------------------------------------
.. datasheet.rst   esd_pad analog input pad protection datasheet
.. ----------------------------------------------------------------------------

==========================================
esd_pad analog input pad protection
==========================================

1. Function
===========

esd_pad protects one analog input of an image-sensor chip on IHP SG13G2, in
the 3.3 V sg13_hv domain. Its pad capacitance is at most 0.6 pF after
extraction and stays within 10% of its mean over the signal swing, so the
external test signal that feeds the column ADC is loaded lightly and with
little distortion. The HBM target is 2 kV.

Two small complementary devices sit at the pad. MN_PAD (sg13_hv_nmos, gate,
source and bulk at VSS) conducts a negative zap from VSS into the pad, and
MP_PAD (sg13_hv_pmos, gate, source and bulk at VDD) conducts a positive zap
from the pad into VDD. The NMOS drain junction capacitance falls with pad
voltage while the PMOS one rises, so their sum is nearly flat. The zap current
is taken between the rails by two RC-triggered clamps placed off the pad. An
NMOS clamp is driven by an R-over-C detector and a PMOS clamp by a C-over-R
detector, each through one inverter, and each detector holds its clamp on for
more than 500 ns after the HBM edge. In normal operation both detectors hold
their clamps off, and the pad sees only the reverse-biased pad junctions.

.. code-block:: text

        VDD ───┬──────────────┬───────────────┬───────────────┬──────────────┐
               │              │               │               │              │
            MP_PAD        trigger_n        clamp_n         trigger_p       clamp_p
 PAD ───┬──────┤          rhigh + cmim     NMOS array      cmim + rhigh    PMOS array
        │      │          inverter ──────► gate_n          inverter ─────► gate_p
 (bond  │   MN_PAD            │               │               │              │
  pad)  │      │              │               │               │              │
        VSS ───┴──────────────┴───────────────┴───────────────┴──────────────┘
        esd_pad (pad cell)    rail_clamp, off the pad

The cells of the IP are listed in the table below. pad_devices and clamp_n
are drawn in Magic Tcl and pass DRC and LVS. clamp_p, trigger_n and trigger_p
are xschem schematics.

.. list-table:: Cells
   :header-rows: 1
   :widths: 14 40 46

   * - Cell
     - Content
     - Size
   * - pad_devices
     - bond pad (TopMetal2, 80 um, 66 um opening), MN_PAD 52 x 10 um (L 0.45 um), MP_PAD 58 x 10 um (L 0.4 um), each in a guard ring and a collector ring
     - 106.6 x 159.9 um, drawn
   * - clamp_n
     - 20 units of 200 um sg13_hv_nmos (L 0.45 um), 4000 um in all, gate strap fed from the middle
     - 94.0 x 62.2 um, drawn
   * - clamp_p
     - 120 units of 200 um sg13_hv_pmos (L 0.4 um), 24000 um in all
     - schematic
   * - trigger_n
     - rhigh 1 MOhm from VDD, cap_cmim 3.7 pF to VSS, inverter 240 um / 80 um
     - schematic
   * - trigger_p
     - cap_cmim 3.1 pF from VDD, rhigh 1 MOhm to VSS, inverter 160 um / 480 um
     - schematic

Both drawn cells are pictured below, with a detail of the rings at a corner
of MN_PAD (``make plot-layouts``).

.. image:: plots/pad_devices.png
   :width: 45%

.. image:: plots/clamp_n.png
   :width: 50%

.. image:: plots/pad_devices_rings.png
   :width: 45%

2. Pins
=======

esd_pad is placed as two SPICE levels, the pad cell and the rail clamp, which
share the supply rails. Their pins are given below.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 22 66

   * - Pin
     - Cell
     - Function
   * - PAD
     - esd_pad
     - bond pad and analog input, routed to the protected gate
   * - VDD
     - esd_pad, rail_clamp
     - 3.3 V supply, MP_PAD source and n-well, clamp drains
   * - VSS
     - esd_pad, rail_clamp
     - ground, MN_PAD source and p-substrate, clamp sources

The rows of section 4 assume 0.5 Ohm of rail between the pad cell and the
rail clamp in each of VDD and VSS, joined to the pad cell's rail bus at one
cell edge. The buses run across the cell in Metal3 to TopMetal2. A longer
rail raises the PS and ND pad voltages by the rail resistance times the HBM
current (about 0.6 V for every 0.5 Ohm at 2 kV).

Each pad device sits in a guard ring of its own rail (a p-tap ring at VSS
around MN_PAD, an n-tap ring at VDD around MP_PAD's n-well) and a collector
ring outside it (an n-well ring at VDD around MN_PAD, a p-tap ring at VSS
around MP_PAD), the double ring that the kit's layout rules (section 7.2.1)
ask between pad-connected devices and the internal circuit. The collector
rings are 11.5 um from the pad opening. Their nearest well or diffusion to
the cell boundary is the collector ring's n-well, 18.36 um inside it (read
from the drawn GDS with KLayout), so other circuits must be kept outside
the cell boundary, which keeps their wells and diffusions at least 18.36 um
from the rings. The kit's
DRC deck checks the tie distances of section 7.2.2 of those rules, which the
cell meets, and not the double rings of section 7.2.1, so the rings are
shown in the cell pictures of section 1 and are not covered by DRC.

3. Operating range and ratings
==============================

The IP is designed and characterised for the range below. Every row of
section 4 except ps_peak and nd_peak holds at the three corners of that range
that the table names.

.. list-table:: Operating range
   :header-rows: 1
   :widths: 36 16 16 32

   * - Quantity
     - Least
     - Greatest
     - Note
   * - Supply VDD to VSS
     - 3.0 V
     - 3.6 V
     - 3.3 V typical
   * - Temperature
     - -40 C
     - 85 C
     -
   * - Pad signal
     - 0 V
     - VDD
     - a pad beyond a rail forward-biases MN_PAD or MP_PAD
   * - HBM level
     -
     - 2 kV
     - pad voltage above 7 V at 2 kV, section 5
   * - Supply ramp time, 0 V to VDD
     - 100 us
     -
     - faster ramps can fire the clamps, section 3.1

The three corners are typical (tt, 3.3 V, 27 C, the kit's nominal metal
resistance), slow_cold (ss, 3.0 V, -40 C, wcs passives, high-end metal
resistance) and fast_hot (ff, 3.6 V, 85 C, bcs passives, low-end metal
resistance). The metal resistance is that of the path resistors in
esd_pad.spice and rail_clamp.spice, which take the values of the kit's
extraction rules at the corner. Ratings
beyond this range (DC pad current, supply above 3.6 V) are not
characterised, and CDM only by the levels of section 6.1. A pad swinging below VSS needs the negative-swing pad, which is
not built.

3.1 Application limits
----------------------

Both rail clamps are triggered by the rise rate of VDD, so a supply that comes
up too fast turns them on as an ESD event would. The supply must therefore
ramp from 0 V to VDD no faster than the limit below, or the supply and its
board must carry the current given for the faster ramps. The figures come
from ``make supply-ramp`` at the three corners and from
``make supply-ramp-crossings`` at the five crossings of the specification's
ranges that the corners leave out (benches/records/supply_ramp.sp in both),
with pad_devices and clamp_n extracted, the rest from schematics. Each ramp
is driven through the package pin of the HBM fixture (0.2 Ohm, 2 nH, 0.5 pF
to ground), and the ramps tested are 2, 5, 10, 15, 20, 25, 30, 50 and
100 us.

The limit is the fastest ramp tested that draws at most 1 mA of supply
current at every corner and crossing, while every slower ramp does the same.
It is 100 us, set by the crossing fast_hot_wcs, where the next faster ramp
(50 us) draws 4.66 mA. The 1 mA point of that crossing lies between 50 us
and 100 us, which the ramps tested do not resolve. The fastest ramp that
draws at most 1 mA at each corner and crossing is given in the table below,
with the peak supply current of that ramp and of the next faster one. The
metal resistance of the path resistors follows the passives, high-end with
wcs and low-end with bcs.

.. list-table:: Supply ramp limit
   :header-rows: 1
   :widths: 18 26 14 14 14 14

   * - Corner
     - Transistors, VDD, temperature, passives
     - Fastest ramp at most 1 mA
     - Peak supply current
     - Next faster ramp
     - Peak supply current
   * - typical
     - tt, 3.3 V, 27 C, typical
     - 25 us
     - 72.4 uA
     - 20 us
     - 68.8 mA
   * - slow_cold
     - ss, 3.0 V, -40 C, wcs
     - 25 us
     - 472 uA
     - 20 us
     - 204 mA
   * - fast_hot
     - ff, 3.6 V, 85 C, bcs
     - 25 us
     - 253 uA
     - 20 us
     - 16.5 mA
   * - slow_hot
     - ss, 3.0 V, 85 C, wcs
     - 30 us
     - 225 uA
     - 25 us
     - 34.9 mA
   * - fast_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 20 us
     - 727 uA
     - 15 us
     - 28.9 mA
   * - slow_cold_bcs
     - ss, 3.0 V, -40 C, bcs
     - 15 us
     - 28.5 uA
     - 10 us
     - 165 mA
   * - fast_hot_wcs
     - ff, 3.6 V, 85 C, wcs
     - 100 us
     - 2.30 uA
     - 50 us
     - 4.66 mA
   * - fast_cold
     - ff, 3.6 V, -40 C, bcs
     - 20 us
     - 389 uA
     - 15 us
     - 133 mA

Faster ramps draw up to 2.34 A at 10 us (fast_hot_wcs) and 3.57 A at 2 us
(fast_cold).

A hot plug, in which the supply is switched onto the die in 10 ns through
0.1 Ohm and the same package pin, fires both clamps. The current through
them is given in the table below, from the same run and with the same
sources. The time is counted from the first rise of the supply current
through 10% of its peak to its last fall through that level. The charge is
50 to 70 times that of a 2 kV HBM zap (0.2 uC). At the crossings
(``make supply-ramp-crossings``) the peak reaches 3.13 A (fast_cold) and the
charge 18.7 uC (fast_hot_wcs), 94 times that of the zap. The clamp and bus
metal has not been checked against this current and duration, so a hot plug
is not rated.

.. list-table:: Hot plug through 0.1 Ohm
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - typical
     - slow_cold
     - fast_hot
   * - Peak clamp current
     - 2.48 A
     - 2.03 A
     - 2.94 A
   * - Time above 10% of the peak
     - 6.87 us
     - 9.35 us
     - 4.69 us
   * - Charge through the clamps
     - 12.4 uC
     - 14.3 uC
     - 9.73 uC

4. Results
==========

The table gives the worst figure of each row of the specification over the
three corners, with 10 mismatch samples a corner where the row asks for them.
The path resistors take the kit's nominal metal and via resistance at
typical, its high-end values at slow_cold and its low-end values at fast_hot.
The Source column says what was simulated. A row marked extracted holds the
pad cell alone, with pad_devices extracted (capacitance extraction, the
drawn metal resistance kept in esd_pad.spice). A row marked mixed has
pad_devices and clamp_n extracted and clamp_p, trigger_n and trigger_p from
their schematics with the estimated loads of rail_clamp.spice. High C is
pad_devices extracted in the kit's high-capacitance style (ngspice(hrhc)),
and model is the SystemVerilog model with parameters fitted from mixed runs.
The sign-off report calls a row met "on the schematic" when any cell of its
run comes from a schematic, so every mixed row reads that way there. The run
named CI is ``signoff run`` of each configuration, started by ``make test``
in .ci/run on a clean clone of 2f89558 with an empty HOME.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 26 10 10 9 14 6 25

   * - Row
     - Limit
     - Worst figure
     - At
     - Source
     - Run
     - Status
   * - protect_tt, rail peak over the PS, ND and VDD-to-VSS zaps
     - at most 7 V
     - 1.93 V
     - typical
     - mixed
     - CI
     - met
   * - protect, the same at every corner
     - at most 7 V
     - 2.01 V
     - slow_cold
     - mixed
     - CI
     - met
   * - pad_cap, 100 MHz over 0 V to VDD
     - at most 600 fF
     - 559.3 fF
     - slow_cold
     - extracted
     - CI
     - met
   * - pad_cap_flatness, deviation from the mean
     - at most 10%
     - 6.14%
     - fast_hot
     - extracted
     - CI
     - met
   * - ps_peak, PS pad to VSS at 2 kV
     - at most 7 V
     - 8.59 V
     - slow_cold
     - mixed
     - CI
     - out of reach (7.93 V typical, 7.56 V fast_hot)
   * - nd_peak, ND VDD to pad at 2 kV
     - at most 7 V
     - 8.69 V
     - slow_cold
     - mixed
     - CI
     - out of reach (8.23 V typical, 7.89 V fast_hot)
   * - nclamp_on, clamp_n gate above threshold after the edge
     - at least 500 ns
     - 620 ns
     - fast_hot
     - mixed, 10 mismatch samples
     - CI
     - met
   * - pclamp_on, clamp_p gate above threshold after the edge
     - at least 500 ns
     - 763 ns
     - slow_cold
     - mixed, 10 mismatch samples
     - CI
     - met
   * - ramp_current, 0.1 ms supply ramp
     - at most 100 uA
     - 1.73 uA
     - fast_hot
     - mixed, 10 mismatch samples
     - CI
     - met
   * - supply_leakage, 3.3 V, 27 C
     - at most 2 uA
     - 0.0067 uA
     - typical
     - mixed
     - CI
     - met
   * - pad_leakage, 0 V to VDD at 85 C
     - at most 20 nA
     - 11.6 nA
     - fast_hot
     - extracted
     - CI
     - met
   * - hd2, 1 MHz, 2 Vpp from 1 kOhm (stretch)
     - below -70 dBc
     - -92.0 dBc
     - fast_hot
     - mixed
     - CI
     - met
   * - hd3, the same (stretch)
     - below -70 dBc
     - -101.4 dBc
     - fast_hot
     - mixed
     - CI
     - met
   * - model_agreement, PS peak of the model against the transistors
     - at most 10%
     - 0.15%
     - fast_hot
     - model against mixed
     - CI
     - met

The project adds the rows below to its own configurations, from the CI run.

.. list-table:: Rows of the project's configurations
   :header-rows: 1
   :widths: 26 10 10 9 14 6 25

   * - Row
     - Limit
     - Worst figure
     - At
     - Source
     - Run
     - Status
   * - model_cap, largest pad capacitance of the model through its signal path
     - at most 600 fF
     - 558.2 fF
     - slow_cold
     - model
     - CI
     - met
   * - ps_error, PS peak of the model against the transistors
     - at most 2%
     - 0.153%
     - fast_hot
     - model against mixed
     - CI
     - met
   * - nd_error, ND peak of the model against the transistors
     - at most 2%
     - 0.144%
     - slow_cold
     - model against mixed
     - CI
     - met
   * - ps_wave, rms difference of the PS pad voltage, 2 ns to 100 ns
     - at most 100 mV
     - 13.59 mV
     - fast_hot
     - model against mixed
     - CI
     - met
   * - nd_wave, rms difference of the ND pad voltage, 2 ns to 100 ns
     - at most 100 mV
     - 18.32 mV
     - slow_cold
     - model against mixed
     - CI
     - met
   * - cdm_gate_250, protected gate in a 250 V CDM event, either sign
     - at most 7 V
     - 14.69 V
     - slow_cold
     - mixed
     - CI
     - not met (13.58 V typical, 13.15 V fast_hot), section 6
   * - cdm_gate_500, protected gate in a 500 V CDM event, either sign
     - at most 7 V
     - 23.17 V
     - slow_cold
     - mixed
     - CI
     - not met (20.96 V typical, 19.86 V fast_hot), section 6
   * - cdm_rail, pad cell VDD-VSS in a 500 V CDM event
     - at most 7 V
     - 4.93 V
     - fast_hot
     - mixed
     - CI
     - met
   * - release, hot plug to both gates released and VDD within 1%
     - at most 30 us
     - 11.54 us
     - slow_cold
     - mixed
     - CI
     - met
   * - pad_cap_slow_hot, slow transistors at 85 C
     - at most 600 fF
     - 566.6 fF
     - slow_cold, 85 C
     - extracted
     - CI
     - met
   * - ps_pad, PS zap, pad to VSS
     - 8.19, 8.67, 7.92, 8.84 V
     - 7.929, 8.588, 7.557, 8.754 V
     - each corner
     - mixed
     - CI
     - met
   * - ns_pad, NS zap, VSS to pad
     - 6.22, 6.45, 6.04, 6.60 V
     - 6.057, 6.441, 5.799, 6.588 V
     - each corner
     - mixed
     - CI
     - met
   * - pd_pad, PD zap, pad to VDD
     - 5.94, 6.34, 5.74, 6.45 V
     - 5.759, 6.335, 5.467, 6.436 V
     - each corner
     - mixed
     - CI
     - met
   * - nd_pad, ND zap, VDD to pad
     - 8.47, 8.77, 8.22, 8.99 V
     - 8.227, 8.694, 7.889, 8.905 V
     - each corner
     - mixed
     - CI
     - met
   * - pad_cap of the drawn pad_devices alone (pad_devices.toml)
     - at most 600 fF
     - 559.3 fF
     - slow_cold
     - extracted
     - CI
     - met, DRC and LVS clean
   * - pad_cap on the high-capacitance extraction (pad_devices_hc.toml)
     - at most 600 fF
     - 597.6 fF
     - slow_hot (ss, 3.0 V, 85 C)
     - high C
     - CI
     - met, DRC and LVS clean
   * - clamp_n_drop, 0.67 A with the gate on the drain (clamp_n.toml)
     - at most 3 V
     - 1.82 V
     - slow_cold
     - extracted clamp_n
     - CI
     - met, DRC and LVS clean

The ps_pad, ns_pad, pd_pad and nd_pad rows hold each zap mode to at most 5%
above the figure recorded at its corner, so that a weakened pad device shows
although the rail rows still hold. Their corners are given in the order
typical, slow_cold, fast_hot and slow_hot (slow_cold with the temperature
raised to 85 C, the worst crossing for the pad voltage). The clamp_n_drop
figure leaves out the cell's drawn metal resistance, which adds about 60 mV.


5. HBM
======

The HBM rows use a source of 100 pF charged to 2 kV behind 1.5 kOhm and
6.8 uH, with a package of 0.2 Ohm, 2 nH and 0.5 pF at each pin, and 0.5 Ohm of
rail in each discharge path. Into a short the source delivers 1.23 A at its
peak, against the nominal 1.33 A of 2 kV over 1.5 kOhm, with a 7.9 ns 10 to
90% rise, and falls to 1/e of its peak 167 ns after the start (test case
hbm_source_short, ``make check-measure``).

The PS and ND pad voltages at 2 kV are above the 7 V of the specification.
They are set by the bulk resistance that the kit's sg13_hv card places in
series with every drain junction, and within 600 fF of pad capacitance the
pad devices cannot be made wide enough (doc/design_notes.rst, section 10,
three recorded attempts). The table gives the highest HBM level whose pad
voltage still holds 7 V at each corner, beside the 2 kV figures (``make
hbm-sweep``, pad_devices and clamp_n extracted, the rest from schematics).

.. list-table:: Highest HBM level holding 7 V, and the peak at 2 kV
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Mode
     - typical
     - slow_cold
     - fast_hot
     - Peak at 2 kV (typical, slow_cold, fast_hot)
   * - PS, pad to VSS
     - 1671 V
     - 1515 V
     - 1788 V
     - 7.93, 8.59, 7.56 V
   * - ND, VDD to pad
     - 1601 V
     - 1484 V
     - 1694 V
     - 8.23, 8.69, 7.89 V

The first plot below shows the PS zap at typical (pad, rail and both clamp
gates, transistors and model), and the second the peak pad voltage against
HBM level at the three corners (``make plots``).

.. image:: plots/zap_ps.png

.. image:: plots/peak_vs_level.png

6. CDM
======

The CDM bench charges the die against a grounded field plate and discharges
it through the pad pin. The VSS network has 4 pF to the plate and the VDD
network 1 pF for a positive charge, and the split is reversed for a negative
one, since a positive charge sits mostly in the p-substrate and a negative
one mostly in the n-wells. The pin's package (0.2 Ohm, 2 nH, 0.5 pF) leads
through a spark and pogo pin of 96 Ohm and 1 nH to ground through a 1 Ohm
sense resistor. The die carries no decoupling beyond the IP's own. Into a
short, 500 V gives the waveform below (test case cdm_source_short, ``make
check-measure``). These targets are this project's calibration within the
ranges published for the small verification module of ANSI/ESDA/JEDEC
JS-002, whose waveform tables were not available.

.. list-table:: Calibrated CDM waveform into a short, 500 V
   :header-rows: 1

   * - Figure
     - Value
     - Target
   * - first current peak
     - 5.02 A
     - 5.0 A within 10%
   * - 10 to 90% rise
     - 124 ps
     - under 250 ps
   * - width at half height
     - 0.40 ns
     - 0.3 to 0.6 ns

The protected input is an hv NMOS gate on the pad with its source on the pad
cell's VSS. The figure judged is the largest voltage across that gate, pad to
VSS or VDD to pad, over both signs of the charge. The local clamp pad_clamp
holds the pad cell's own VDD-VSS before the rail clamps' detectors turn on.
The table gives the figures at each corner (CI, mixed).

.. list-table:: CDM figures of the pad
   :header-rows: 1

   * - Corner
     - Gate at 250 V
     - Gate at 500 V
     - Pad cell VDD-VSS at 500 V
     - Pin current at 500 V
   * - typical
     - 13.58 V
     - 20.96 V
     - 4.84 V
     - 4.90 A
   * - slow_cold
     - 14.69 V
     - 23.17 V
     - 4.79 V
     - 4.87 A
   * - fast_hot
     - 13.15 V
     - 19.86 V
     - 4.93 V
     - 4.91 A

The gate rows (at most 7 V at 250 V and at 500 V) are not met. The gate sits
on the pad, so it sees at least the pad device drop at the CDM current,
about 7 V at 2.5 A and 14 V at 5 A, which the kit's sg13_hv junction model
sets as it sets the PS and ND peaks of section 5. Three recorded attempts put
the gate behind a secondary stage of 500 Ohm and a clamp pair to the pad
cell's rails (records/attempts/cdm_secondary_*.rst, doc/design_notes.rst,
section 25.5). A pair of 6 x 10 um each side holds the gate to 6.75 V to
6.82 V at 500 V and adds 52 fF, which fails the 600 fF pad capacitance rows
at typical, slow_cold, the slow-hot crossing and on the high-capacitance
extraction. The widest pair that fits (2 x 1 um) takes the gate to 15.3 V at 500 V
at typical, still unmet, and is not built. A chip that has room for more
pad capacitance can add such a stage from those records. The kit's models
have no snapback, so a discharge that silicon would pass through MN_PAD in
snapback is carried here by the rail path, and every CDM figure rests on
those models.

6.1 CDM levels
--------------

A field-induced CDM event charges the die against a field plate, 4 pF from
the charged rail and 1 pF from the other (VSS for a positive event, VDD for
a negative one), and discharges it through the pad pin. The protected input
is the gate of an hv NMOS on the pad, with its source on the pad cell's VSS,
and it is taken to hold when the larger of the pad-to-VSS and VDD-to-pad
voltage of the pad cell stays at or below 7 V over the event. The table
gives the highest level on a 10 V grid that holds, for each polarity, on the
die alone, with 100 pF and with 1 nF of chip decoupling between VDD and VSS
at the supply pins, and on the die alone with the plate capacitances the
other way round. The level of a case is the lower of its two polarities
(``make cdm-levels`` on 6e31d00, pad_devices and clamp_n extracted, the rest
from schematics, doc/design_notes.rst, section 26).

.. list-table:: Highest CDM level holding 7 V across the protected gate
   :header-rows: 1
   :widths: 16 34 16 16 18

   * - Corner
     - Case
     - Positive
     - Negative
     - Level
   * - typical
     - die alone
     - 100 V
     - 100 V
     - 100 V
   * - typical
     - 100 pF decoupling
     - 110 V
     - 120 V
     - 110 V
   * - typical
     - 1 nF decoupling
     - 110 V
     - 120 V
     - 110 V
   * - typical
     - die alone, split the other way
     - 70 V
     - 80 V
     - 70 V
   * - slow_cold
     - die alone
     - 90 V
     - 90 V
     - 90 V
   * - slow_cold
     - 100 pF decoupling
     - 100 V
     - 110 V
     - 100 V
   * - slow_cold
     - 1 nF decoupling
     - 110 V
     - 110 V
     - 110 V
   * - slow_cold
     - die alone, split the other way
     - 70 V
     - 70 V
     - 70 V
   * - fast_hot
     - die alone
     - 100 V
     - 110 V
     - 100 V
   * - fast_hot
     - 100 pF decoupling
     - 120 V
     - 130 V
     - 120 V
   * - fast_hot
     - 1 nF decoupling
     - 120 V
     - 130 V
     - 120 V
   * - fast_hot
     - die alone, split the other way
     - 80 V
     - 80 V
     - 80 V

Near these levels the gate figure is mostly the drop of the conducting pad
device at about 1 A of pin current, so decoupling raises them by 20 V at
most. The kit's models carry no snapback, and these levels rest on them.

7. Pad capacitance
==================

The pad capacitance is the junctions and overlaps of the pad devices plus
the wiring of the drawn cell from PAD to VDD and VSS. The table gives its
largest value over 0 V to VDD on three extractions of the same drawing: the
nominal one that the sign-off makes, Magic's extraction in the kit's
high-capacitance style, and the nominal wiring scaled by 1.23, the largest
ratio of maximum to target metal capacitance in the kit's process
specification (section 2.17). Only the first two are held to 600 fF by rows.
The third is a bound, because no wafer puts every metal at its maximum at
once.

.. list-table:: Largest pad capacitance at 100 MHz, extracted
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - Extraction
     - typical
     - slow_cold
     - fast_hot
     - slow_hot
     - Run
   * - nominal (pad_devices.toml, pad_cap_slow_hot)
     - 553.6 fF
     - 559.3 fF
     - 548.4 fF
     - 566.6 fF
     - CI
   * - high capacitance, ngspice(hrhc) (pad_devices_hc.toml)
     - 584.6 fF
     - 590.3 fF
     - 579.4 fF
     - 597.6 fF
     - CI
   * - nominal wiring times 1.23
     - 610.9 fF
     - 616.6 fF
     - 605.6 fF
     - 623.9 fF
     - ``make cap-max``

The slow_hot corner is ss, 3.0 V and 85 C with wcs passives, where the
junctions are largest. The wiring is 249.0 fF of the pad capacitance on the
nominal extraction and 280.0 fF on the high-capacitance one.

The plot below gives the pad capacitance at 100 MHz against pad bias at the
three corners (nominal extraction), with the model's curves (``make
plots``). The capacitance falls from 0 V to about two thirds of VDD and
rises again as the PMOS junction takes over.

.. image:: plots/cap_vs_v.png

8. Model
========

model/esd_pad_model.sv is a timed real-number model for the chip's
simulations in Icarus (``iverilog -g2012``). It integrates at a fixed step
(1 ps by default) and reads every fitted number from a parameter file at time
zero. The model bench writes that file at each corner into its run folder
(esd_pad_model.param, ``signoff sim signoff/esd_pad.toml model --corner
CORNER``).

The ports are given below. Voltages are in volts against VSS unless the
table says otherwise.

.. list-table:: Model ports
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Type
     - Function
   * - v_source
     - input real
     - signal source voltage, V
   * - r_source
     - input real
     - source resistance, Ohm; 0 or below is an ideal source
   * - zap
     - input logic
     - high puts the pad on the HBM tester, and its rising edge starts a zap with the chip unpowered
   * - zap_nd
     - input logic
     - 0 for a PS zap (VSS pin grounded), 1 for an ND zap, in which the VDD pin is grounded, the store is charged to minus zap_v and the current flows from VDD through the clamp, the VSS rail and MN_PAD into the pad
   * - zap_v
     - input real
     - HBM level, V, taken at the rising edge of zap
   * - v_pad
     - output real
     - pad voltage, against VDD in an ND zap
   * - v_rail
     - output real
     - VDD against VSS at the rail clamp, VDD of the corner on the signal path

On the signal path the pad node integrates C(v) dv/dt = (v_source - v) /
r_source - i_leak(v). On the HBM path the model integrates the tester and
package network of section 5 against the die, whose voltage for a path
current i is the pad device law, the rail resistance and the clamp law in
series. The die node is solved implicitly at each step because its time
constant (about 2.4 ps for 0.6 pF against a few ohms, doc/design_notes.rst,
section 15) is close to the 1 ps step. The tester values are module
parameters. The fitted parameters are listed below.

.. list-table:: Fitted parameters
   :header-rows: 1
   :widths: 24 12 64

   * - Name
     - Unit
     - Law
   * - vdd, temp
     - V, C
     - corner supply and temperature
   * - cap_c0 to cap_c3
     - F, F/V, F/V2, F/V3
     - C(v) = c0 + c1 v + c2 v^2 + c3 v^3 over 0 V to VDD, held at the end values outside
   * - leak_n_i, leak_n_k
     - A, 1/V
     - MN_PAD off, pad to VSS, i = i0 exp(k v) (1 - exp(-v / vt)), with vt = kT/q at temp
   * - leak_p_i, leak_p_k
     - A, 1/V
     - MP_PAD off, VDD to pad, the same law in VDD - v
   * - ps_is, ps_n, ps_rs
     - A, 1, Ohm
     - MP_PAD with its straps, v = n vt ln(1 + i / is) + rs i
   * - nd_is, nd_n, nd_rs
     - A, 1, Ohm
     - MN_PAD with its straps, same law
   * - ps_rail_r, nd_rail_r
     - Ohm
     - rail resistance in the PS and ND paths
   * - clamp_vt, clamp_beta, clamp_ron
     - V, A/V2, Ohm
     - both rail clamps with their gates at the rail, v = vt + sqrt(i / beta) + ron i

The model bench simulates at each corner, with pad_devices and clamp_n
extracted and the rest from schematics, the pad capacitance at 100 MHz over
0 V to VDD, the pad leakage, and a PS and an ND current ramp of 1.5 A in
20 ns through the die of the HBM fixture. The ramp is as steep as the HBM
rise, so both detectors hold their clamps on as they do in a zap. The bench
fits the laws by least squares, stops when a fit misses by more than its
bound (1% rms for C(v), a tenth of the largest pad leakage for the off-state
laws, 100 mV for a pad device, 10 mV for the rail, 50 mV for the clamp), and
then runs the model's PS and ND zaps at 2 kV in Icarus and the transistor
zaps of the hbm_ps and hbm_nd benches in ngspice, all over 100 ns. Each mode
is judged by the error of its peak (ps_error and nd_error, at most 2%) and
by the rms difference of its pad voltage over 2 ns to 100 ns, on a 0.1 ns
grid (ps_wave and nd_wave, at most 100 mV). The PS peak is also held within
10% by model_agreement. The PS agreement and the capacitance at each corner
are given below.

.. list-table:: Model against transistors, model bench in CI
   :header-rows: 1
   :widths: 16 17 17 14 18 18

   * - Corner
     - PS peak, transistors
     - PS peak, model
     - ps_error_pct
     - cap_max_ff, model
     - cap_max_ff, extracted
   * - typical
     - 7.929 V
     - 7.938 V
     - 0.12%
     - 552.1 fF
     - 553.6 fF
   * - slow_cold
     - 8.588 V
     - 8.595 V
     - 0.08%
     - 558.2 fF
     - 559.3 fF
   * - fast_hot
     - 7.557 V
     - 7.570 V
     - 0.16%
     - 546.5 fF
     - 548.4 fF

The agreement on both zaps is given below, from the model bench at each
corner on 76fe106, with pad_devices and clamp_n extracted and the rest from
schematics on the transistor side.

.. list-table:: Model against transistors on both zaps, model bench on 76fe106
   :header-rows: 1

   * - Corner
     - ND peak, transistors
     - ND peak, model
     - nd_error_pct
     - ps_rms_mv
     - nd_rms_mv
   * - typical
     - 8.227 V
     - 8.219 V
     - 0.10%
     - 9.61 mV
     - 13.23 mV
   * - slow_cold
     - 8.694 V
     - 8.681 V
     - 0.14%
     - 13.47 mV
     - 17.83 mV
   * - fast_hot
     - 7.889 V
     - 7.887 V
     - 0.03%
     - 12.97 mV
     - 11.76 mV

All four peaks of each corner fall at 16.5 ns to 16.8 ns. The model's capacitance is read
through its own signal path, by the charge of a 20 mV step about each bias
from 0 V to VDD through 100 Ohm, and the extracted figure is that of the
padcap bench. The model's peak against HBM level at typical is within 0.1 V of
the transistor record at every level from 250 V to 2 kV
(doc/plots/peak_vs_level.png, ``make plots``). The planted fault
wide_pad_devices, both pad devices drawn three times too wide, raises the
model's cap_max_ff to 1566.5 fF to 1601.8 fF over the three corners and
fails model_cap in CI. The planted fault model_no_rail_resistance, the
model's HBM path without its rail resistance, gives ps_error_pct of 7.01% to
7.91% and ps_rms_mv of 481 mV to 497 mV over the three corners and fails
ps_error, nd_error, ps_wave and nd_wave, while model_agreement still holds
(model bench on a patched copy, doc/design_notes.rst, section 24).

The model leaves out the turn-on of the clamp gates, the capacitance of the
rails, and the snapback or breakdown of any device, none of which sets the
PS peak of this design. It is not a model of CDM or of a powered zap.

9. Not met and not built
========================

ps_peak and nd_peak are not met. At 2 kV the pad reaches 8.59 V in the PS
zap and 8.69 V in the ND zap at slow_cold (mixed, CI), against 7 V. Three
recorded attempts on the drawn form (records/attempts/ and
doc/design_notes.rst, section 10) show
that 7 V needs about 0.75 pF of extracted pad capacitance, above the 600 fF
of pad_cap, so both rows are recorded as out of reach in
signoff/esd_pad.limits.toml. The best figures of those attempts were 8.26 V
and 8.36 V. The present ones are higher, because the path resistors now take
the high-end metal at slow_cold and the cuts counted on the drawing, and the pad devices gave up two fingers each
for the margin on the high-capacitance extraction. Both rows stay open in
signoff/pending, and the pad holds 7 V up to the HBM levels of section 5.

The items below are not built or not covered.

* The CDM gate rows are not met (section 6).
* A second pad for a negative-swing input is not built.
* clamp_p, trigger_n and trigger_p are simulated as schematics. Only
  pad_devices and clamp_n are drawn, and clamp_p's metal resistance is an
  estimate from clamp_n's plan.
* The clamp_n_drop row of clamp_n.toml leaves out the 60 mV of drawn metal
  resistance that rail_clamp.spice carries.
* The pad capacitance with every metal at its specified maximum (623.9 fF at
  slow_hot, section 7) is recorded and not held.
* The rail clamps can fire on supply ramps faster than 100 us, and a hot
  plug is not rated (section 3.1).
* Ratings beyond the operating range of section 3 are not characterised.
* The model does not cover the clamp gate turn-on, the rail capacitance, CDM
  or a powered zap (section 8).

The open rows and the parts not built are listed in signoff/pending, which
.ci/run prints.
