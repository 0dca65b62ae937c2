.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
esd_pad design notes
=====================

Each note gives a failure met while building esd_pad, its cause and its fix.
Notes 1 to 7 were met on the schematic with estimated wire loads, and notes 8
to 21 on the drawn cells and the model. Every figure names its source and its
run.

1. Pad capacitance flatness of an equal pair
============================================

The first pad pair used 560 um of NMOS and 560 um of PMOS with 0.5 um drain
strips. An AC run of the two devices alone at 100 MHz (tt, 27 C) gave 453 fF
at 0 V, 401 fF near mid-swing and 419 fF at 3.3 V, a deviation of about 9%
against the 10% limit before any metal or extraction.

Cause: the NMOS drain junction is the larger of the two, so its fall with pad
voltage outweighs the rise of the PMOS junction, and a wide drain strip adds
area to both.

Fix: drain strips at the one-contact minimum of 0.38 um, and an unequal pair,
MN_PAD 480 um and MP_PAD 640 um. The devices alone then span 394 fF to 359 fF
and back to 377 fF. The whole pad cell, with the 100 fF of pad metal and
route estimates, reads 493.6 fF at most and 5.3% deviation at typical
(``signoff sim signoff/esd_pad.toml padcap --corner typical``).

2. PS and ND peaks above 7 V, first form
=========================================

These attempts were made while each pad device was netlisted as one instance
with ng fingers, a form that extraction never gives (note 8). They are kept as
a record and do not describe the drawn circuit. Note 10 gives the attempts on
the form that extraction gives.

The first whole circuit gave 12.53 V in the PS zap and 11.59 V in the ND zap
at typical, against the 7 V limit of ps_peak and nd_peak.

Cause: the sg13_hv model card places a bulk resistance network in series with
every drain junction, so a pad device of this width drops 8 V to 10 V at the
HBM peak current. The pad_drop record (section 6) gives 9.28 V for MP_PAD and
8.41 V for MN_PAD at 1.33 A, typical. The on-die rails add 2 x 0.5 Ohm, about
1.2 V at the 1.22 A peak that reaches the die, and the rail clamp about 2 V.

Three sizing attempts were made. Each was run with the typical decks of
``signoff sim`` for hbm_ps, hbm_nd and padcap, with the change made in the cell
netlist.

.. list-table:: Sizing attempts at typical
   :header-rows: 1

   * - Attempt
     - Change
     - PS peak
     - ND peak
     - Pad cap, max
     - Outcome
   * - 0
     - first cut, clamps 2000 um and 3000 um, inverters 120 um and 40 um
     - 12.53 V
     - 11.59 V
     - 493.6 fF
     - starting point
   * - 1
     - pad fingers 20 um (half as many), then 5 um (twice as many)
     - 12.41 V, 12.57 V
     - 11.51 V, 11.66 V
     - 494.3 fF, 493.9 fF
     - not taken, the drop follows width, not finger count
   * - 2
     - both clamps and both inverters twice as wide
     - 11.80 V
     - 10.86 V
     - 493.6 fF
     - taken, no pad capacitance cost
   * - 2a
     - clamps three times as wide, inverters likewise
     - 11.53 V
     - 10.59 V
     - 493.6 fF
     - not taken, 0.27 V more for 50% more clamp area
   * - 3
     - both pad devices 1.25 times as wide (600 um and 800 um), first-cut clamps
     - 11.94 V
     - 10.85 V
     - 591.7 fF
     - not taken, spends the 140 fF reserve for corners and extraction

To reach 7 V in PS, the MP_PAD drop would have to fall from about 8.5 V to
about 3.7 V with the present clamps and rails, which needs about 2.3 times
the width. The pad capacitance would then be near 1 pF against the 0.6 pF
limit. ps_peak and nd_peak therefore stay open with their best figures
(11.80 V and 10.86 V at typical, 13.05 V and 11.20 V at slow_cold), and are
candidates for out of reach.

3. Pad voltage not judged by the rail rows
==========================================

With both pad devices cut to 100 um, the zap bench at typical still gave a
rail peak of 2.10 V, so protect_tt and protect passed, while the pad rose to
16.5 V (PS), 15.8 V (NS), 13.9 V (PD) and 18.3 V (ND).

Cause: the 1.5 kOhm source forces nearly the same current whatever the pad
devices drop, and the rail clamps see only that current.

Fix: zap prints the on-die pad voltage of each mode, and rows of the project's
own configuration hold each to 5% above its recorded figure at each corner.
The planted fault tests/faults/narrow_pad_devices.patch repeats the case and
must fail nd_pad_typical.

4. Clamp on-time set by the rail, not by RC
===========================================

The detectors have a typical RC of about 4 us, yet the on-time in the PS zap
is 0.85 us to 0.96 us at every corner, with little spread between fast_hot
and slow_cold.

Cause: in an unpowered zap the rail falls with the 150 ns HBM tail, and once
VDD at the clamp drops towards the clamp threshold, neither inverter can hold
its gate beyond threshold whatever the sense node does.

Fix: none needed. The on-time rows measure the gate-to-source voltage at the
rail clamp and end at the first falling crossing, so they already report this
limit, and it holds the 500 ns limit with margin.

The fourfold clamp_p of note 10 pulls the rail down sooner. At fast_hot the
nominal nclamp_on fell to 622 ns (hbm_ps, ``signoff sim --samples 0``,
extracted clamp_n), against 844 ns, the worst sample of the first circuit.
The 500 ns limit still holds at every corner and sample (README, section 2).

5. Bench failures
=================

The zap bench first printed release_us only when both gates fired and came
back, but no row used that figure, so a detector that never fired left the
rail rows passing. The release row of the project's own configuration now
requires release_us, and a missing figure fails it.

The padcap bench filled its capacitance vector with ``vector()``, which
holds the step index, so a bias step whose AC analysis failed would have
kept its index as a capacitance. Every step now starts at -1, and no figure
is printed unless every step gave a positive capacitance.

The unpowered HBM decks (hbm_ps, hbm_nd) first never read {vdd}, and signoff
refused to judge their rows at corners that set a supply. A locked row can't
carry the reason that signoff asks for, so the threshold sweep of both decks
now runs from 0 V to {vdd}, the highest gate drive that an inverter can give.
This is the only use of the supply in those decks, and the zap figures don't
depend on it.

The pad_drop record first read its MP_PAD vector after the second DC run,
which had opened a new plot, and ngspice stopped with "no such variable".
Each figure is now printed right after its own run.

With pad_devices and clamp_n extracted (about 1,200 PSP instances, half of
clamp_n's in the threshold fixture), one hbm_ps run took 2 min 55 s and one
ramp run 2 min 10 s, which with the 33 mismatch runs of each would have put the
sign-off run far past its 30 minute aim. Three changes brought them to about
1.5 min and 20 s, with no figure moving by more than 0.2 mV or 0.1%:

* the threshold sweep takes 10 mV steps in place of 2 mV (63 s to 14 s a
  run, thresholds within 0.2 mV),
* hbm_ps and hbm_nd end at 3 us in place of 10 us, because the unpowered
  rail has released both gates within about 1 us at every corner,
* the ramp and leakage benches cap their step at 0.5 us and 1 us in place of
  the 20 ns that ngspice takes from the print step (0.887 uA both ways at
  typical).

The zap bench stays near 12 min a run. Its five zaps each spend about 95 s
on the HBM edge, most of it loading the PSP devices. The hot plug was moved
into a bench of its own for a while, which took the zap bench to 4.7 min
because its five zaps no longer carried the threshold fixture. signoff then
refused the locked protect rows, since the zap deck no longer read {vdd},
and a locked row can't carry the reason that it asks for. The hot plug went
back into the zap bench, where the supply that it plugs is {vdd}.

6. Records
==========

The pad_drop and hbm_sweep records run outside CI from ``make records``.
records/sweeps.toml includes the sign-off configuration, so they simulate
pad_devices and clamp_n extracted and the other cells from their schematics,
at the locked corners with the path resistors at each corner's metal. The
figures below are those of the present drawing (MN_PAD 52 and MP_PAD 58
fingers, note 19), and those of the drawing of note 10 (54 and 60 fingers,
nominal metal at every corner) are kept beside them.

The pad drop at 1.33 A is forced by a DC current source through the drawn
pad devices alone, without the path resistors (``make pad-drop``, extracted
pad_devices). The first form's figures (one instance with ng fingers,
640 um and 480 um) are kept as well.

.. list-table:: Pad device drop at 1.33 A
   :header-rows: 1

   * - Device and path
     - typical
     - slow_cold
     - fast_hot
   * - MP_PAD 580 um, PAD to VDD (PS), extracted
     - 5.92 V
     - 6.39 V
     - 5.69 V
   * - MN_PAD 520 um, VSS to PAD (ND), extracted
     - 6.27 V
     - 6.51 V
     - 6.08 V
   * - MP_PAD 600 um, drawing of note 10, extracted
     - 5.76 V
     - 6.21 V
     - 5.55 V
   * - MN_PAD 540 um, drawing of note 10, extracted
     - 6.08 V
     - 6.32 V
     - 5.90 V
   * - MP_PAD 640 um, first form, schematic
     - 9.28 V
     - 10.46 V
     - 8.94 V
   * - MN_PAD 480 um, first form, schematic
     - 8.41 V
     - 8.71 V
     - 8.24 V

The highest HBM level whose on-die peak holds 7 V is given below
(``make hbm-sweep``, 250 V steps and then a bisection to 10 V). The first
form's levels were 687 V, 538 V and 765 V (PS) and 882 V, 827 V and 929 V
(ND).

.. list-table:: Highest HBM level holding 7 V, pad_devices and clamp_n extracted
   :header-rows: 1

   * - Mode
     - typical
     - slow_cold
     - fast_hot
   * - PS
     - 1671 V
     - 1515 V
     - 1788 V
   * - ND
     - 1601 V
     - 1484 V
     - 1694 V
   * - PS, drawing of note 10
     - 1710 V
     - 1593 V
     - 1788 V
   * - ND, drawing of note 10
     - 1640 V
     - 1562 V
     - 1710 V

7. Tool traps met
=================

A deck parameter named ``ln`` or ``log`` shadows the ngspice function of that
name and stops the run with an undefined-parameter error, so deck parameters
use whole words that are not function names.

xschem writes the top level of a leaf cell as a commented subcircuit and ends
it with ``.end``. The Makefile restores the ``.subckt`` and ``.ends`` lines,
drops ``.end`` and checks that the subcircuit is there, so a cell can be
included by the benches.

The supply leakage reads about 2 nA at typical, which signoff first took for a
figure printed without its unit prefix. With the first-cut clamps, an
operating point of the leakage deck gave 0.995 nA, equal to its transient
reading, so the leakage bench lists supply_ua as printed.

ngspice treats a voltage-controlled switch (S element) as open in AC
analysis whatever its operating point, so the test case pad_cap_mid_sw never
sees its switched 40 fF. It stays in tests/measure/known_misses, and the
pad_cap cases switch the capacitor with a behavioural conductance instead.

A pipe into grep in a make recipe returns the status of grep, so the first
``make benches`` would have passed over a failed ``signoff sim``. The recipes
now write each log to a file and test the exit status of signoff itself.

signoff applies each planted fault with ``patch`` and runs its build in bash.
The first .ci/run installed neither, and passed only because the machine
image already had them. Both are now installed and checked.

Magic in batch mode goes on after a Tcl error and raises none for its own
command errors (an unknown layer, a cell that can't be read), so a broken
layout script still wrote a GDS. The layout rule removes the old GDS first
and searches the log for both kinds of message. Magic also reloads a
``.mag`` left by an earlier run and then places every unit twice, so
layout/clamp_n.tcl deletes it before loading, and ``writeall force`` refuses
the unnamed start-up cell, so layout/pad_devices.tcl renames it.

``select area metal1`` in Magic skips the contact types, so the strip metal
of a generated device is measured with ``allm1``.

signoff uses every core unless it is given ``-j``, and one ``signoff sim``
of a bench with mismatch rows runs its eleven samples at once.

8. Pad devices judged as one instance
=====================================

Each pad device was netlisted as one instance with ng fingers. The kit's
junction model turns linear above imax (2.0 mA NMOS, 2.45 mA PMOS) once per
instance, while Magic extracts one instance per finger, so the schematic was
judged by a form of the model that the layout never gives. At 1.33 A MP_PAD
(640 um) dropped 9.28 V as one instance and 5.48 V as 64.

Fix: both devices are netlisted one instance per 10 um finger, with the drawn
drain area and perimeter of a one-contact strip shared by two fingers (1.9p
and 10.38u a finger) and pre_layout=0, as extraction gives them. The first
design, on its schematic with the estimated loads, then gave 7.89 V (PS) and
8.99 V (ND) at typical in place of 11.80 V and 10.86 V, and 397.7 fF in place
of 493.6 fF, because pre_layout=0 drops the kit's pre-layout overlap
estimate (``signoff sim signoff/esd_pad.toml`` hbm_ps, hbm_nd and padcap,
typical).

9. Extracted pad capacitance above its estimate
===============================================

The schematic carried 100 fF of estimated pad metal and route (60 fF and
40 fF). The first drawn pad cell, with the first design's 48 and 64 fingers,
extracted 542.2 fF, 548.3 fF and 536.5 fF at typical, slow_cold and fast_hot
(``signoff run signoff/pad_devices.toml``), with 245 fF of wiring capacitance
on PAD.

Cause: the bond pad accounts for about 40 fF of it. The rest is the metal of
the drain strips themselves, mostly the generator's Metal1 strip and its
contacts beside the gate poly (about 2.3 fF a drain strip), which the model
leaves to extraction once pre_layout is 0, and the drain via stacks (about
44 fF). A draft with a Metal2 to Metal4 stack on every source strip as well
extracted 852 fF, because the source columns then run beside the drain
columns at 0.83 um pitch.

Fix: the sources carry no stack above Metal1, and the pad devices were sized
against the extracted figure, not the estimate (note 10). The capacitance
estimates left esd_pad.spice once the cell was drawn.

10. PS and ND peaks on the drawn form
=====================================

ps_peak and nd_peak hold the peak pad voltages of a 2 kV zap to 7 V. With the
pad devices one instance a finger, pad_devices and clamp_n extracted and the
other cells from their schematics, each attempt
below was run as a PS and an ND zap of the hbm_ps and hbm_nd fixture ended at
120 ns (the peak falls near 16 ns), through ``signoff sim`` at the three
corners, with padcap at the three corners and padleak at fast_hot. That short
deck is not kept in the project. Figures are at slow_cold, the worst corner,
with nominal metal in the path resistors.

.. list-table:: Attempts on the drawn form, slow_cold
   :header-rows: 1

   * - Attempt
     - Change
     - PS peak
     - ND peak
     - Pad cap, max
     - Outcome
   * - 0
     - first drawn cells, MN_PAD 48 and MP_PAD 64 fingers, clamp_p 6000 um
     - 8.37 V
     - 9.39 V
     - 548.3 fF
     - starting point
   * - 1
     - clamp_p four times as wide (24000 um), its inverter twice as wide, CSENSE 3.1 pF to keep RC
     - 7.97 V
     - 8.99 V
     - 548.3 fF
     - taken
   * - 2
     - MN_PAD 56 fingers, spending the capacitance left (58 fingers gave 604.1 fF)
     - 7.97 V
     - 8.24 V
     - 592.9 fF
     - superseded by 3
   * - 3
     - MN_PAD 58 and MP_PAD 62 fingers, to balance the two peaks
     - 8.12 V
     - 8.08 V
     - 597.5 fF
     - taken, then replaced by 4
   * - 3a
     - a second clamp_n array beside the first
     - 7.99 V
     - 7.95 V
     - 597.5 fF
     - not taken, 0.13 V for twice the simulated clamp_n
   * - 4
     - source straps widened to the width rule (note 11), then MN_PAD 54 and MP_PAD 60 fingers to fit 600 fF
     - 8.26 V
     - 8.36 V
     - 592.2 fF
     - taken

Wider clamps gave less and less. On the schematic with the estimated loads,
clamp_p twice and four times as wide took 0.21 V and 0.41 V off both peaks,
and eight times as wide only 0.19 V more than four times. Each MN_PAD finger takes about 0.08 V off
ND, and each MP_PAD finger about 0.073 V off PS. To reach 7 V at slow_cold
about 17 more fingers of each would be needed, about 160 fF more at the pad,
so 7 V in both modes needs about 0.75 pF of extracted pad capacitance against
the 600 fF limit. ps_peak and nd_peak therefore stay open with their worst
figures. Their out_of_reach records in signoff/esd_pad.limits.toml count three
attempts: 1, 3 (which replaced 2, with 3a beside it) and 4.

11. Source straps and the width rule
====================================

Every strap in the HBM path must be at least 1 um wide for each 30 mA that it
carries. The first drawn pad cell carried each source current along the
generator's own 0.26 um Metal1 strip, 13.2 mA a strip in MP_PAD (51 mA/um)
and 32.7 mA in MN_PAD (126 mA/um), which could fuse at 2 kV.

Cause: the width had been traded for pad capacitance, since a stack on the
source strips cost 300 fF (note 9).

Fix: each device is drawn as two-finger units (source, drain, source) whose
outer source strips merge with the neighbour's into one wide strap, while
the drain strips stay as before. Each strap is drawn in steps along the
finger, each step as wide as the current that it carries at its end, so the
strap widens towards the bar where the whole strip current leaves. At the
bar MP_PAD's merged strap is 0.48 um for 14.3 mA and MN_PAD's 1.21 um for
36.1 mA (29.8 mA/um). The wider pitch raised the pad capacitance by about
37 fF at the earlier finger counts, so the counts came down to 54 and 60
(attempt 4 of note 10). Every strap and bus of the HBM path now meets the
rule, and the comment block of layout/pad_devices.tcl gives each one.

12. Pad voltage rows on the extracted layout
============================================

The pad voltage rows of note 3 were recorded on the schematic of the first
form. They are re-recorded with pad_devices and clamp_n extracted and the
other cells from their schematics, at 5% over each figure of
the zap bench, rounded down, which tightens every row by about 30%. The
crossings found the highest PS and PD pad voltages with slow transistors at
85 C, so that case is held as well, by four rows at slow_cold with the
temperature raised to 85 C (``signoff sim signoff/esd_pad.toml zap --corner
slow_cold --at temp=85``).

.. list-table:: Zap pad voltages when the rows were recorded, pad_devices and clamp_n extracted
   :header-rows: 1

   * - Mode
     - typical
     - slow_cold
     - fast_hot
     - slow_cold at 85 C
   * - PS, pad to VSS
     - 7.81 V
     - 8.26 V
     - 7.55 V
     - 8.42 V
   * - NS, VSS to pad
     - 5.92 V
     - 6.15 V
     - 5.76 V
     - 6.29 V
   * - PD, pad to VDD
     - 5.66 V
     - 6.05 V
     - 5.47 V
     - 6.14 V
   * - ND, VDD to pad
     - 8.07 V
     - 8.36 V
     - 7.84 V
     - 8.57 V

13. Crossings
=============

``make crossings`` runs every bench of the sign-off configuration, and
clamp_drop of clamp_n's, once with nominal devices at each crossing of the
specification's ranges that the locked corners leave out
(records/crossings.toml, ``records/crossings.sh``), with pad_devices and
clamp_n extracted and the other cells from their schematics. The corners are
slow_hot (ss, 3.0 V, 85 C, wcs passives), fast_hot_low (ff, 3.0 V, 85 C,
bcs), slow_cold_bcs (ss, 3.0 V, -40 C, bcs), fast_hot_wcs (ff, 3.6 V, 85 C,
wcs) and fast_cold (ff, 3.6 V, -40 C, bcs). The metal of the path resistors
follows the passives, high-end with wcs and low-end with bcs. Rows with their
own temperature (pad leakage at 85 C) keep it, and the zap and padcap benches
also run each crossing at 85 C for the slow-hot rows. The worst figure of
each row over the five, on the present drawing (note 19), is given below.

.. list-table:: Worst figure over the crossings, pad_devices and clamp_n extracted
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - At
   * - protect, rail peak
     - at most 7 V
     - 2.44 V
     - slow_cold_bcs at 85 C
   * - pad_cap
     - at most 600 fF
     - 566.6 fF
     - slow_hot
   * - pad_cap_flatness
     - at most 10%
     - 6.14%
     - fast_hot_wcs
   * - ps_peak
     - at most 7 V
     - 8.73 V
     - slow_hot
   * - nd_peak
     - at most 7 V
     - 8.89 V
     - slow_hot
   * - nclamp_on
     - at least 500 ns
     - 623 ns
     - fast_hot_low
   * - pclamp_on
     - at least 500 ns
     - 763 ns
     - fast_hot_wcs
   * - ramp_current
     - at most 100 uA
     - 2.30 uA
     - fast_hot_wcs
   * - pad_leakage, 85 C
     - at most 20 nA
     - 11.6 nA
     - fast_hot_wcs
   * - hd2, hd3 (stretch)
     - at most -70 dBc
     - -90.8 dBc, -101.4 dBc
     - fast_cold, fast_hot_wcs
   * - release
     - at most 30 us
     - 12.49 us
     - fast_hot_wcs
   * - model_agreement
     - at most 10%
     - 0.17%
     - fast_hot_wcs
   * - model_cap
     - at most 600 fF
     - 564.6 fF
     - slow_hot
   * - clamp_n_drop
     - at most 3 V
     - 1.99 V
     - slow_hot

Every row holds at the crossings except ps_peak and nd_peak, which are open
at the locked corners too. The highest PS, NS, PD and ND pad voltages come
with slow transistors at 85 C (8.73, 6.57, 6.42 and 8.89 V), the same case
as the slow_hot rows of note 12, which hold them. The pad capacitance is
also highest there, and that case is the row pad_cap_slow_hot and a corner of
pad_devices_hc.toml. The supply leakage row is stated at typical only, and
the crossings gave at most 0.76 uA (fast_hot_wcs). The crossing runs of the
pad voltage rows of the locked corners are not meaningful, since each row
holds the figure recorded at its own corner, and the record prints them as
missed.

The first crossing run of the model bench, which was added after the
crossings of the earlier drawing, stopped at slow_cold_bcs. Its PS current
ramp stopped at 0.85 ns with "timestep too small" at the clamp_n source node.
The step cap of the ramp decided which cases stopped, with no order to it.
A 0.2 ns cap stopped slow_cold_bcs, 50 ps stopped the planted fault
wide_pad_devices at fast_hot 19.2 ns into the ramp (pad cell VSS named), and
20 ps stopped both.

The cause was the 0 V source that tied each die's return pin to ground. The
ramp current leaves the die and comes back into it, so that source carried
no current, yet its branch current is an unknown that ngspice's Newton test
holds to reltol times its value plus abstol, which is 1 pA here. The
currents that cancel in it are near an ampere, so a step converged only when
the nearby VSS-side nodes settled far inside vntol, and ngspice named those
millivolt nodes (the clamp_n source, the pad cell VSS). The failing steps
failed at every step size down to 1e-22 s. At slow_cold_bcs, abstol set to
1e-15 stopped the old deck at 76 ps with the ND ground source's own branch
named, and abstol set to 1e-9 ran it with the 0.2 ns cap.

The die's return pin is now ground itself (VSS in the PS ramp, VDD in the ND
ramp), and the current is read from the sense source in series with each
current source, which carries the whole ramp. No tolerance or option of the
sign-off is changed (gear, reltol 1e-4), and the step cap stays at 70 ps for
the number of curve points. With abstol set to 1e-15 the new deck still runs
at slow_cold_bcs and with the fault at fast_hot. The table below gives the
ramp run as a deck on its own with its step cap edited, at the locked corners,
at the crossings and with the fault applied. Every run reached 20 ns.

.. list-table:: Current ramp runs by step cap, pad_devices and clamp_n extracted
   :header-rows: 1

   * - Corner
     - 35 ps
     - 70 ps
     - 140 ps
   * - typical
     - ran
     - ran
     - ran
   * - slow_cold
     - ran
     - ran
     - ran
   * - fast_hot
     - ran
     - ran
     - ran
   * - slow_hot
     - ran
     - ran
     - ran
   * - fast_hot_low
     - ran
     - ran
     - ran
   * - slow_cold_bcs
     - ran
     - ran
     - ran
   * - fast_hot_wcs
     - ran
     - ran
     - ran
   * - fast_cold
     - ran
     - ran
     - ran
   * - wide_pad_devices, typical
     - ran
     - ran
     - ran
   * - wide_pad_devices, slow_cold
     - ran
     - ran
     - ran
   * - wide_pad_devices, fast_hot
     - ran
     - ran
     - ran

With the ground source, every case of the table ran except slow_cold_bcs at
140 ps, which stopped at 0.85 ns. The cases that stopped before (0.2 ns and
20 ps at slow_cold_bcs, 50 ps and 20 ps with the fault at fast_hot) now run
as well. Newton no longer fails, so the step is set by the cap and the
truncation error alone. The ramp deck with the fault at fast_hot took 17 s of
CPU time at 70 ps against 321 s before, and the whole model bench at typical
takes about 0.63 of its former CPU time (42 s against 67 s on one machine).

The table below gives the model rows at the locked corners before and after
the change (``signoff sim signoff/esd_pad.toml model --corner typical``).

.. list-table:: Model rows before and after the grounded return pin
   :header-rows: 1

   * - Corner
     - ps_error_pct
     - Model PS peak
     - cap_max_ff
   * - typical
     - 0.113% to 0.124%
     - 7.9247 V to 7.9256 V
     - 552.12 fF, unchanged
   * - slow_cold
     - 0.085%, unchanged
     - 8.5741 V, unchanged
     - 558.23 fF, unchanged
   * - fast_hot
     - 0.151% to 0.161%
     - 7.5614 V to 7.5622 V
     - 546.46 fF, unchanged

The model's PS peak moves by 0.9 mV at most. The ramp is now sampled at the
cap alone, with no added points where failed Newton steps used to cut the
step, and the clamp law is fitted over those points. At the crossings
ps_error_pct moves by 0.01 points at most, and the worst model_agreement and
model_cap figures given above hold. The wide_pad_devices fault still runs
through at the three locked corners and fails model_cap with 1583.5, 1601.8
and 1566.5 fF.

Once the ramp ran at slow_cold_bcs, the fit found no off-state law there,
because the pad leakage of slow devices at -40 C is -0.17 pA to -0.21 pA over
the whole sweep, the conductances of ngspice itself, with no zero crossing.
A leakage no larger than the fit's 1 pA floor is now taken as none, which
tests/fit/run checks with that table, and a one-signed leakage 30 times
larger is still refused.

14. HD convergence
==================

The hd bench runs a 4 us transient with a 0.5 ns step at reltol 1e-4. To show
that its figures are set by the circuit and not by the solver, ``make
hd-check`` reruns it at typical with reltol 1e-5 and a 0.25 ns step
(records/hd_check.toml), pad_devices and clamp_n extracted and the other
cells from their schematics, on the drawing of note 12.

.. list-table:: HD at typical, pad_devices and clamp_n extracted
   :header-rows: 1

   * - Run
     - HD2
     - HD3
   * - sign-off settings
     - -92.83 dBc
     - -101.79 dBc
   * - reltol 1e-5, 0.25 ns step
     - -92.83 dBc
     - -101.79 dBc

Both figures move by less than 0.01 dB, far inside 1 dB, so they are reported
as distortion figures and not as solver limits.

15. Model and its bench
=======================

The failures below were met while building the SystemVerilog model
(model/esd_pad_model.sv) and its bench (benches/model/).

A clamp fitted off. A DC sweep of the rail clamp current leaves the RC
detectors at rest, so the inverters hold both clamps off and the fitted curve
would belong to a clamp that never conducts in a zap. The bench drives the die
of the HBM fixture with a PS and an ND current ramp of 1.5 A in 20 ns, as
steep as the HBM rise. Both gates then follow the rail as they do at the zap
peak, and the clamp law fits within 6 mV rms at typical (``signoff sim
signoff/esd_pad.toml model --corner typical``).

A stiff die node. The pad capacitance against the few ohms of the discharge
path has a time constant of about 2.4 ps, at the 1 ps step. The die node is
stepped by backward Euler, with the path current solved in each step against
the die curve and the new voltage taken from the pin current by KCL. That
form also stays right across the step of the die curve at zero current, where
the clamp's threshold appears.

A leakage line that missed. The pad leakage was first fitted as a straight
line. At fast_hot the off-state current of MP_PAD at 0 V and of MN_PAD at VDD
rises steeply at the ends of the swing (-12.0 nA at 0 V, -8.4 nA at 0.3 V,
+10.3 nA at 3.6 V), and the line missed by 1.18 nA rms, so the model bench
stopped at that corner in a CI run. Each pad device is now given its own
off-state law, i = i0 exp(k vd) (1 - exp(-vd/vt)) in its drain voltage vd,
which fits within 0.17 nA rms at fast_hot (``make plot-models``).

ngspice wrote one row. ``wrdata`` of the bias and capacitance vectors, which
have no scale, wrote only their first point. The capacitance points are
written by ``echo`` in a loop instead.

Icarus reads too much. ``$sscanf`` with ``%f`` takes ``1.2abc`` as 1.2, and
``atoreal`` takes ``nan``, so a garbled parameter file would load. Each value
is checked against the form of a number first, and a value past the real
range is refused.

Icarus 12 cannot read the model. Debian's Icarus 12 stops on ``continue``, on
an assignment to a whole array, and on ``$fgets`` into a string. The first two
were rewritten. The third has no plain replacement, so the model needs Icarus
13, which .ci/run checks.

Tests that passed a broken model. With the standard package the pins barely
move the zap waveform, and the die capacitance hardly moves the peak, so a
doubled package inductance or die capacitance passed every zap test. A
fixed-resistor zap with a heavy package (100 Ohm and 2 uH a pin) against the
closed form, and a 10 pF die behind 1 GOhm against the shared charge of the
store, were added. Each of 39 deliberate changes to a copy of the model (a
factor of 2 in a value, a swapped sign or a dropped check) then failed at
least one of the 25 tests of ``make check-model``.

16. Pad capacitance budget
==========================

The pad capacitance of the drawn cell is its devices' junctions and overlaps
plus the extracted wiring from PAD to VDD and VSS, which the 100 MHz bench
sees in parallel. The lines below were measured on the drawing of notes 10
and 11 (MN_PAD 54 and MP_PAD 60 fingers, TopMetal2 and TopMetal1 bond pad)
before any change for margin. Each wiring line comes from Magic's flat
extraction of build/layout/pad_devices.gds, in the kit's nominal style
(ngspice()) and its high-capacitance style (ngspice(hrhc)), with one part at
a time cut off the pad (TopVia1, then Metal5, Metal3 and Metal4, then Metal2
and Via1 of the drain stacks erased) and the capacitance of the cut part to
VDD and VSS summed. The parts add up to 5% more than the whole, because a
part cut off the pad also counts the fringe that the rest of the pad metal
shields in the whole, so each line is good to about that. The device line is
the whole pad capacitance of ``signoff run signoff/pad_devices.toml`` less
the extracted wiring, at the slow-hot crossing (ss, 3.0 V, 85 C), where it is
largest.

.. list-table:: Pad capacitance budget at the slow-hot crossing, before the margin work
   :header-rows: 1

   * - Contributor at PAD
     - nominal
     - high (hrhc)
   * - bond pad, TopMetal2 on TopMetal1, 80 um (of which TopMetal1 under the opening)
     - 58.1 fF (0.7 fF)
     - 63.0 fF (0.7 fF)
   * - TopMetal1 plates over the drains
     - 36.4 fF
     - 40.4 fF
   * - drain strips, Metal1 and contacts beside the gates and source metal
     - 104.0 fF
     - 116.6 fF
   * - drain stacks, Via1 and Metal2
     - 38.3 fF
     - 43.5 fF
   * - drain stacks, Via2 to Via3 and Metal3 to Metal4
     - 34.6 fF
     - 40.6 fF
   * - drain stacks, Via4, Metal5 and TopVia1
     - 14.0 fF
     - 16.1 fF
   * - wiring, extracted whole (of which the source straps' widening over the gates)
     - 270.4 fF (6.8 fF)
     - 303.5 fF (7.6 fF)
   * - MN_PAD and MP_PAD junctions and overlaps, 114 fingers
     - 329.5 fF
     - 329.5 fF
   * - pad capacitance, slow-hot crossing
     - 599.8 fF
     - 632.9 fF

The high-capacitance style puts 12% more on the wiring, not the 5% of its
Metal1 area capacitance, because the sidewall and fringe terms that dominate
the drain strips grow more. 600 fF at the slow-hot crossing on that
extraction therefore needs 33 fF out of the pad. The levers, in the order
they are taken, are metal that carries no HBM current, then the plates,
stacks and spacing, whose resistance the zap rows must still carry, and
device width last, which the NS and PD pad voltage rows bind.

* TopMetal1 under the opening gives back only 0.7 fF. The TopMetal2 above it
  then faces the substrate itself (3.2 against 5.6 aF/um2), and the new
  inner edge of the TopMetal1 ring fringes to the substrate.
* The whole TopMetal1 of the bond pad is 36 fF of area and 12 fF of outer
  edge, against 21 fF of area for TopMetal2 alone. A TopMetal2 pad, as the
  kit's bond pad without its metal stack, with the plates of the devices
  run in under its edge for the TopVia2, is the largest lever.
* A wider unit pitch moves the source straps from the drain strips, but the
  plates grow with the cell, and a pitch 0.2 um and 0.4 um wider raised the
  wiring by 6.6 fF and 17.7 fF (nominal). The drain strip keeps its 0.52 um
  to the source contact metal of the kit's generator at any pitch.
* A TopMetal2 bridge over the pad-side ring band, with the plate starting
  at the drains, gave back 0.7 fF, since the plate over the devices and not
  the band carries most of its capacitance.
* Every drain stack layer carries the finger current only through its
  thickness, and a stack over part of the finger would pass the whole
  strip current along 0.2 um of Metal2, against the width rule of note 11.
* Each finger of either device is about 4.8 fF (nominal). The NS and PD pad
  voltage rows at slow_cold, with the path resistors at the kit's high-end
  metal, keep 0.15 V and 0.13 V of their 5%, about two fingers of each.
  Resistance taken out of the VDD and VSS paths, away from PAD, buys that
  margin back.

17. Collector rings
===================

Each pad device has a second guard ring, which collects the minority
carriers of a latch-up injection (the kit's layout rules, section 7.2.1). The
ring around MN_PAD is an n-tap in an n-well at VDD, and the ring around
MP_PAD a p-tap at VSS. Both rails sit on the far side of the bond pad, so
the rings are strapped by Metal2 to Metal4 trunks that run down both sides
of the cell.

Trunks beside the pad. With the trunks 2 um from the bond pad edge, the pad
capacitance rose by 9.6 fF, 6 fF of it from the two VDD trunks, and pad_cap
reached 601.8 fF at slow_cold. The kit's extraction counts fringe coupling
out to 8 um from an edge (sidehalo), and a Metal2 to Metal4 line 2 um from
the pad picks up about 0.02 fF per um of run. The trunks now keep 8 um from
the pad, which costs 11.3 um of cell width on each side.

Via arrays that touch. A Via3 array of a trunk that overlapped the Via3 of a
rail bus, and Via2 and Via3 drawn over different lengths of one trunk, gave
1,896 V3.a errors. Magic places the cuts of each contact area on its own,
so cuts of two areas that touch overlap. Every via array of a trunk is now
one rectangle for both via layers, and it stops 0.3 um short of the bus
vias.

18. Supply ramp and hot plug
============================

Both detectors respond to the rise rate of VDD, not to its level, so a fast
power-up turns the clamps on as an ESD event does. The 0.1 ms ramp of
ramp_current draws about 1 uA, but a 10 us ramp draws 1.73 A at slow_cold and
a hot plug holds both clamps on for several microseconds. The figures below
come from ``make supply-ramp`` (benches/records/supply_ramp.sp, run through
records/sweeps.toml at the three locked corners), with pad_devices and clamp_n
extracted, the rest from schematics, on the present drawing with the path
resistors at each corner's metal. Each ramp runs from 0 V to VDD through
the package pin of the HBM fixture, and the pad is held at 0 V through
1 kOhm, as in the ramp bench.

The supply figure is the peak current of the supply source. The clamp figure
is the peak current into the VDD ports of clamp_n and clamp_p, taken from the
drop across their bus resistors in rail_clamp.spice. It holds the
displacement current and leakage of the clamps' own junctions and wiring with
their drain current, 0.45 uA to 1.1 uA at the 100 us ramp, where the
detectors do not fire. The supply current also holds the displacement current
of the rest of the die and the current of the detectors. The peak supply
current of each ramp time is given below.

.. list-table:: Peak supply current against ramp time
   :header-rows: 1

   * - Ramp, 0 V to VDD
     - typical
     - slow_cold
     - fast_hot
   * - 2 us
     - 2.80 A
     - 2.29 A
     - 3.28 A
   * - 5 us
     - 2.65 A
     - 2.28 A
     - 2.38 A
   * - 10 us
     - 1.02 A
     - 1.73 A
     - 265 mA
   * - 15 us
     - 188 mA
     - 492 mA
     - 59.8 mA
   * - 20 us
     - 68.8 mA
     - 204 mA
     - 16.5 mA
   * - 25 us
     - 72.4 uA
     - 472 uA
     - 253 uA
   * - 30 us
     - 9.39 uA
     - 27.0 uA
     - 11.3 uA
   * - 50 us
     - 1.82 uA
     - 2.08 uA
     - 2.78 uA
   * - 100 us
     - 0.90 uA
     - 1.05 uA
     - 1.54 uA

The peak clamp current of the same runs is given below.

.. list-table:: Peak clamp current against ramp time
   :header-rows: 1

   * - Ramp, 0 V to VDD
     - typical
     - slow_cold
     - fast_hot
   * - 2 us
     - 2.80 A
     - 2.29 A
     - 3.28 A
   * - 5 us
     - 2.65 A
     - 2.28 A
     - 2.37 A
   * - 10 us
     - 1.01 A
     - 1.73 A
     - 265 mA
   * - 15 us
     - 188 mA
     - 492 mA
     - 59.7 mA
   * - 20 us
     - 68.8 mA
     - 204 mA
     - 16.5 mA
   * - 25 us
     - 7.20 uA
     - 109 uA
     - 246 uA
   * - 30 us
     - 1.87 uA
     - 1.70 uA
     - 7.12 uA
   * - 50 us
     - 1.12 uA
     - 1.02 uA
     - 1.85 uA
   * - 100 us
     - 0.50 uA
     - 0.45 uA
     - 1.10 uA

The fastest ramp of the set that draws at most 1 mA of supply current, with
every slower ramp of the set doing the same, is 25 us at every locked corner. The
20 us ramp still draws 16.5 mA (fast_hot) to 204 mA (slow_cold), so the
firing ramp lies between 20 us and 25 us. slow_cold, with the longest RC,
draws the most from 10 us to 20 us, and fast_hot, with the shortest, the
least there and the most at 2 us.

A hot plug steps the supply from 0 V to VDD in 10 ns through 0.1 Ohm and the
same package pin. Its figures are given below. The time is counted from the
first rise of the supply current through 10% of its peak to its last fall
through that level, and the charge is the clamp current integrated over the
30 us run.

.. list-table:: Hot plug through 0.1 Ohm
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Peak supply current
     - 2.48 A
     - 2.03 A
     - 2.94 A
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

The charge is 50 to 70 times the 0.2 uC of a 2 kV zap. At every corner the
supply and clamp currents fell below 10% of their peaks before the end of
the run. The clamp and bus metal has not been checked against this current
and duration.

The record was also run at the five crossings of records/crossings.toml
(note 13) with ``make supply-ramp-crossings``. That configuration includes
records/sweeps.toml, so its corners see the record benches, and the target
runs two corners at a time. As above, pad_devices and clamp_n are extracted
and the rest comes from schematics. The peak supply current of each ramp
time at the crossings is given below.

.. list-table:: Peak supply current against ramp time at the crossings
   :header-rows: 1

   * - Ramp, 0 V to VDD
     - slow_hot
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_cold
   * - 2 us
     - 2.13 A
     - 2.49 A
     - 2.36 A
     - 3.21 A
     - 3.57 A
   * - 5 us
     - 2.09 A
     - 1.60 A
     - 1.78 A
     - 3.13 A
     - 2.89 A
   * - 10 us
     - 1.11 A
     - 120 mA
     - 165 mA
     - 2.34 A
     - 637 mA
   * - 15 us
     - 201 mA
     - 28.9 mA
     - 28.5 uA
     - 873 mA
     - 133 mA
   * - 20 us
     - 88.3 mA
     - 727 uA
     - 4.94 uA
     - 303 mA
     - 389 uA
   * - 25 us
     - 34.9 mA
     - 11.3 uA
     - 4.01 uA
     - 114 mA
     - 16.1 uA
   * - 30 us
     - 225 uA
     - 4.62 uA
     - 3.37 uA
     - 63.9 mA
     - 3.90 uA
   * - 50 us
     - 1.63 uA
     - 2.33 uA
     - 2.03 uA
     - 4.66 mA
     - 2.31 uA
   * - 100 us
     - 0.79 uA
     - 1.36 uA
     - 0.97 uA
     - 2.30 uA
     - 1.07 uA

The peak clamp current of the same runs is given below.

.. list-table:: Peak clamp current against ramp time at the crossings
   :header-rows: 1

   * - Ramp, 0 V to VDD
     - slow_hot
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_cold
   * - 2 us
     - 2.13 A
     - 2.48 A
     - 2.36 A
     - 3.21 A
     - 3.57 A
   * - 5 us
     - 2.08 A
     - 1.59 A
     - 1.78 A
     - 3.13 A
     - 2.88 A
   * - 10 us
     - 1.10 A
     - 120 mA
     - 165 mA
     - 2.32 A
     - 632 mA
   * - 15 us
     - 201 mA
     - 28.9 mA
     - 3.48 uA
     - 866 mA
     - 133 mA
   * - 20 us
     - 88.3 mA
     - 718 uA
     - 2.57 uA
     - 303 mA
     - 2.93 uA
   * - 25 us
     - 34.9 mA
     - 7.12 uA
     - 2.06 uA
     - 114 mA
     - 2.35 uA
   * - 30 us
     - 220 uA
     - 2.79 uA
     - 1.70 uA
     - 63.9 mA
     - 1.96 uA
   * - 50 us
     - 1.07 uA
     - 1.58 uA
     - 1.02 uA
     - 4.66 mA
     - 1.17 uA
   * - 100 us
     - 0.51 uA
     - 0.99 uA
     - 0.45 uA
     - 1.63 uA
     - 0.51 uA

The fastest ramp of the set that draws at most 1 mA of supply current is
30 us at slow_hot, 20 us at fast_hot_low and fast_cold, 15 us at
slow_cold_bcs and 100 us at fast_hot_wcs. fast_hot_wcs sets the limit. Its
fast transistors at 3.6 V and 85 C meet the long detector RC of the wcs
passives, so the clamps still carry 63.9 mA at a 30 us ramp and 4.66 mA at
50 us. Only the 100 us ramp stays below 1 mA there (2.30 uA, the
ramp_current figure of that crossing in note 13). Over the locked corners
and the crossings the fastest ramp that draws at most 1 mA is therefore
100 us, and the firing ramp at fast_hot_wcs lies between 50 us and 100 us,
which the set does not resolve. The crossings with bcs passives, whose RC is
the shortest, draw less than 1 mA down to 20 us or 15 us.

The hot plug at the crossings is given below.

.. list-table:: Hot plug through 0.1 Ohm at the crossings
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_cold
   * - Peak supply current
     - 1.91 A
     - 2.23 A
     - 2.09 A
     - 2.85 A
     - 3.13 A
   * - Peak clamp current
     - 1.91 A
     - 2.23 A
     - 2.09 A
     - 2.85 A
     - 3.13 A
   * - Time above 10% of the peak
     - 7.06 us
     - 4.13 us
     - 4.70 us
     - 9.25 us
     - 6.34 us
   * - Charge through the clamps
     - 10.2 uC
     - 6.69 uC
     - 7.35 uC
     - 18.7 uC
     - 13.9 uC

fast_cold draws the highest peak (3.13 A) and fast_hot_wcs the largest
charge (18.7 uC, 94 times that of a 2 kV zap). The longest time above 10% of
the peak is still that of slow_cold (9.35 us). The currents fell below 10%
of their peaks before the end of the run at every crossing.

The runs cap the step at 0.5 us, or at a twentieth of a faster ramp, and at
100 ns in the hot plug. A rerun of the 10 us to 30 us ramps and the hot plug
at slow_cold with a 0.1 us cap (20 ns in the hot plug) moved every supply
figure and every clamp figure above 1 mA by less than 0.5%, and the hot-plug
figures by less than 0.01%. The clamp current of
the 25 us ramp fell from 109 uA to 73 uA, so clamp figures below 1 mA are
indicative only, and the 1 mA limit is judged on the supply current.

ngspice saves the current of a resistor in a transient only with the option
savecurrents, which also saves every device current of the extracted cells,
and ``.probe`` reaches devices at the top level only. The clamp current is
therefore read as the drop across each bus resistor over its resistance,
which the deck queries from the instance so that a resistor that follows
metal_corner is read at its corner value.

19. Pad capacitance margin
==========================

The budget of note 16 was worked down in the attempts below. Each pad
capacitance is the largest over 0 V to VDD at the slow-hot crossing (ss,
3.0 V, 85 C), on the nominal extraction (``signoff sim signoff/esd_pad.toml
padcap --corner slow_cold``, row pad_cap_slow_hot) and on the kit's
high-capacitance extraction (``signoff run signoff/pad_devices_hc.toml``).
Attempt 1 was not drawn into the cell: its figures are those of attempt 0
with the wiring of a Magic extraction of the changed drawing. The pad
voltages are those of the zap bench at slow_cold (``signoff sim
signoff/esd_pad.toml zap --corner slow_cold``), with the path resistors at
the kit's high-end metal and clamp_p's estimated metal resistance in place,
pad_devices and clamp_n extracted and the rest from schematics. Their rows
hold them to 6.45 V (NS), 6.34 V (PD), 8.67 V (PS) and 8.77 V (ND).

.. list-table:: Attempts on the pad capacitance margin
   :header-rows: 1

   * - Attempt
     - Change
     - Pad cap, nominal
     - Pad cap, high
     - NS, PD, PS, ND at slow_cold
     - Outcome
   * - 0
     - drawing of notes 10 and 11, MN_PAD 54 and MP_PAD 60 fingers
     - 599.8 fF
     - 632.9 fF
     - 6.30, 6.21, 8.46, 8.56 V
     - starting point
   * - 1
     - TopMetal1 of the bond pad taken from under the opening
     - 599.1 fF
     - 632.2 fF
     - unchanged, no path metal moves
     - not taken, 0.7 fF
   * - 2
     - bond pad in TopMetal2 alone, each plate run in under the pad edge for 69 and 90 TopVia2
     - 581.6 fF
     - 613.1 fF
     - see 2a
     - taken
   * - 2a
     - collector rings of note 17 added to attempt 2
     - 586.1 fF
     - 618.1 fF
     - 6.30, 6.21, 8.46, 8.55 V
     - taken
   * - 3
     - Metal5, TopMetal1 and TopMetal2 on both rail buses 8.5 um clear of the plates, then MN_PAD 52 and MP_PAD 58 fingers
     - 566.6 fF
     - 597.6 fF
     - 6.42, 6.31, 8.57, 8.68 V
     - taken, every row met

The top metals of the buses take about 48 mOhm out of the VSS path and
52 mOhm out of the VDD path at the high-end metal, about 60 mV in each
mode, with no change at PAD, because they keep clear of the plates by more
than the extraction's 8 um halo. That margin went into two fingers of
each device, each about 5.1 fF on the high extraction and 0.08 V to 0.09 V
in each of its two modes. The NS and PD rows keep 26 mV at slow_cold and 30 mV
and 35 mV at slow_cold with 85 C, so no further finger can go. The PS and
ND peaks rose by 0.31 V and 0.32 V at slow_cold over the CI figures of note
12, of which about 0.2 V comes from the high-end metal and clamp_p's metal
that the earlier figures left out, so ps_peak and nd_peak, out of reach
already, are further from 7 V.

With the wiring of the nominal extraction scaled by 1.23, the largest ratio
of maximum to target capacitance in the kit's process specification
(section 2.17), the pad capacitance is 610.9, 616.6, 605.6 and 623.9 fF at
typical, slow_cold, fast_hot and the slow-hot crossing (``make cap-max``).
This is a bound, since no wafer puts every metal at its maximum at once,
and it is stated in the datasheet beside the rows.

20. Project extractions
=======================

The first project extraction of the pad cell, Magic's netlist renamed to the
cell, read 753.9 fF at the slow-hot crossing where the sign-off extraction
read 599.8 fF. The sign-off extraction marks its devices pre_layout=0, and
without that the kit's model adds its own overlap estimate on top of the
drawn metal. The Makefile now adds pre_layout=0 to every device line.

Magic takes an unknown extraction style name with a message and goes on in
its nominal style, so a misspelt style would have given the nominal
figures under the high-capacitance name. The Makefile requires the line
that confirms the style in Magic's log.

21. CI run
==========

.ci/run first printed its CPU time as zero. It piped the output of the shell
builtin ``times`` into sed, and a builtin in a pipeline runs in a subshell
that has waited for no process. ``times`` now writes to a file that is read
afterwards. CI runs of this drawing on a clean clone printed 76 min to 88 min
of user time for 18 min to 21 min of wall time on 8 cores.

The lock first recorded ps_peak and nd_peak as out of reach with entries of
text, while signoff reads each out_of_reach entry as the file of a recorded
attempt and reported "there is no file analysis". The lock now names three
records under records/attempts/, and the sign-off report shows both rows as
unmet and out of reach. Both stay in signoff/pending with their figures.

CI may get only two cores. .ci/run was run on a clean clone with an empty
HOME, restricted to two cores (``taskset -c 0,1``), once on 8cb31b8 and once
on 846f15a, the tree before the changes of note 23, one after the other on
one machine. The table below gives both. The run of 8cb31b8 shared the
machine with ``make plots`` on the other six cores, and the run of 846f15a
had it alone.

.. list-table:: .ci/run on two cores
   :header-rows: 1

   * - Tree
     - Wall
     - User CPU of .ci/run
     - User CPU of the esd_pad sign-off
   * - 846f15a, before
     - 32 min 25 s
     - 57 min 43 s
     - 3335 s
   * - 8cb31b8, after
     - 18 min 45 s
     - 33 min 14 s
     - 1855 s

The esd_pad sign-off takes 0.56 of its former CPU time on two cores, and
.ci/run 0.58. An HBM deck takes less CPU time on two cores than among eight
parallel runs, so the same sign-off reads 3335 s here and 4411 s to 4847 s
on eight cores (note 23).

22. Cut counts of the path resistors
====================================

The path resistors of esd_pad.spice and rail_clamp.spice take their cut
counts from named parameters, and layout/count_cuts.py measures each of them
on the built GDS. It follows the nets of the drawing with KLayout and splits
them at drawn features: the Activ of each device, its guard ring (the
smallest Activ ring around it), the side of the ring nearer the PAD label,
the finger ends, and in clamp_n the Metal3 column that runs the height of
each rail. ``make check-cuts`` fails when a count in a value or a comment
differs from the drawing.

The counts of esd_pad.spice were partly those of the 60 and 54 finger
drawing. The counts that changed are given below, with the MP_PAD drain
path, which the route resistor now takes into account.

.. list-table:: Cut counts of esd_pad.spice
   :header-rows: 1

   * - Path
     - Written
     - Drawn
   * - MN_PAD drains: contacts, Via1 to Via4 each, TopVia1, TopVia2
     - 783, 648, 297, 90
     - 754, 624, 286, 87
   * - MP_PAD drains: contacts, Via1, Via2 to Via4 each, TopVia1, TopVia2
     - not written
     - 841, 696, 667, 319, 66
   * - MN_PAD sources: contacts, straps
     - 1566, 27
     - 1508, 25 and 2 end straps
   * - MP_PAD sources: contacts, straps
     - 899, 30
     - 870, 28 and 2 end straps
   * - MP_PAD ring: bus side contacts, pad side contacts and Via1
     - 143, 143, 120
     - 134, 134, 113
   * - MP_PAD bar: Via1, Via2
     - 515, 680
     - 485, 650

The end straps are half as wide as the others, so two of them count as one
strap. The route resistor now also carries the pad's TopMetal2 from the
bond at the pad centre to the first TopVia2 row, 34.3 um across 80 um
(0.43 sq). The resistances change as follows.

.. list-table:: Path resistance, nominal and high-end metal
   :header-rows: 1

   * - Resistor
     - Before, nominal
     - Now, nominal
     - Before, high end
     - Now, high end
   * - Rroute
     - 100.7 mOhm
     - 109.1 mOhm
     - 193.9 mOhm
     - 207.5 mOhm
   * - Rstrap_vdd
     - 62.8 mOhm
     - 64.9 mOhm
     - 98.4 mOhm
     - 102.0 mOhm
   * - Rstrap_vss
     - 48.6 mOhm
     - 48.9 mOhm
     - 77.3 mOhm
     - 77.7 mOhm

At slow_cold the PS peak rose from 8.5667 V to 8.5879 V and the ND peak
from 8.6766 V to 8.6939 V (``signoff sim signoff/esd_pad.toml hbm_ps
--corner slow_cold`` and the same for hbm_nd, pad_devices and clamp_n
extracted, the rest from schematics). The same 14 mOhm and 17 mOhm at about
1.22 A raise the NS and PD figures by about 17 mV and 21 mV, against the
26 mV that those rows kept at slow_cold. The counts of rail_clamp.spice were
those of the drawing.

The zap bench was rerun on the corrected values at slow_cold and at the
slow-hot crossing (``signoff sim signoff/esd_pad.toml zap --corner
slow_cold``, which runs both, pad_devices and clamp_n extracted, the rest
from schematics). Every pad voltage row still holds, and none was
re-recorded. The margins left are given below.

.. list-table:: Pad voltages on the corrected path resistors
   :header-rows: 1

   * - Mode
     - slow_cold
     - Limit
     - slow_cold at 85 C
     - Limit
   * - PS, pad to VSS
     - 8.588 V
     - 8.67 V
     - 8.754 V
     - 8.84 V
   * - NS, VSS to pad
     - 6.441 V
     - 6.45 V
     - 6.588 V
     - 6.60 V
   * - PD, pad to VDD
     - 6.335 V
     - 6.34 V
     - 6.436 V
     - 6.45 V
   * - ND, VDD to pad
     - 8.694 V
     - 8.77 V
     - 8.905 V
     - 8.99 V

PD at slow_cold keeps 4.7 mV and NS 8.8 mV, so these rows now bind any
change that adds resistance to the pad cell's paths.

The metal corners carry no rise with temperature, and the kit's files give
no coefficient for it. Aluminium rises by about 23% from 27 C to 85 C, so
``make hot-metal`` reruns the slow-hot crossing with every metal and via
value 23% above its high end (metal_corner 2, pad_devices and clamp_n
extracted, the rest from schematics). Each pad voltage then exceeds its
slow-hot row, as given below. No row holds this case, because no locked
corner pairs the high-end metal with a temperature rise, and it stands here
as a record of what the rows leave.

.. list-table:: Pad voltages at the slow-hot crossing, path metal 23% above its high end
   :header-rows: 1

   * - Mode
     - High-end metal
     - 23% above
     - Row limit
     - Margin left
   * - PS, pad to VSS
     - 8.754 V
     - 8.858 V
     - 8.84 V
     - -18 mV
   * - NS, VSS to pad
     - 6.588 V
     - 6.667 V
     - 6.60 V
     - -67 mV
   * - PD, pad to VDD
     - 6.436 V
     - 6.523 V
     - 6.45 V
     - -73 mV
   * - ND, VDD to pad
     - 8.905 V
     - 9.004 V
     - 8.99 V
     - -14 mV

The rail peak rises from 2.376 V to 2.436 V there, far inside the 7 V of
protect.

The first cut-count cases were kept as tests/cases/cuts_*.expect, and
tests/measure/run, which takes every .expect file in that folder as a deck
case, failed on both for a missing deck. They are now named .counts, which
only tests/cuts/run reads.

23. CPU time of the sign-off
============================

A clean CI run took 153 CPU minutes on one machine of the kind and 76 on
another, and a machine with two cores would have needed about 80 of CI's
120 minutes. ``make cpu-profile`` runs ``signoff run signoff/esd_pad.toml``
under benches/cpu_profile.py, which charges the CPU time of every process to
its run folder. The profile before the changes was taken on a clone of
846f15a with the same profiler, and the one after on the present tree, one
after the other on one machine with 8 cores and no other work running.

The threshold fixture was half of every HBM deck. Its copies of clamp_n and
clamp_p served only the DC sweep before the transients but were evaluated
at every step of them. The fixture now sits in an ``.if`` block of
benches/vth_fixture.inc, and hbm_ps, hbm_nd and zap set vth_fixture to 0
with alterparam and reset right after the sweep. The thresholds are still
measured in the same run, on the same cells at the same corner. signoff
keeps a sample's mismatch across alterparam and reset, and the fixture
stands after the die in each deck, so every device of the die keeps its
draw. The other changes were tried one at a time on single decks at
typical, as given below. These runs shared the machine with other work, so
they compare only with each other.

.. list-table:: Changes tried on single decks at typical, CPU seconds
   :header-rows: 1

   * - Deck
     - Change
     - Before
     - After
     - Figures moved
     - Taken
   * - hbm_ps
     - fixture out of the transient
     - 50 s
     - 29.3 s
     - none (peak_v 7.915786 V both)
     - yes
   * - hbm_ps
     - KLU in place of the default solver
     - 29.3 s
     - 20.0 s
     - peak_v by 0.03 mV, on-times by 0.12 ns
     - yes
   * - hbm_ps
     - stop at 1.5 us in place of 3 us
     - 1264 time points
     - 1189 time points
     - none
     - no, 1119 of the points fall in the first 100 ns
   * - zap
     - fixture out of the transients
     - 350 s
     - 196 s
     - none
     - yes
   * - zap
     - each zap ends at 100 ns in place of 300 ns
     - 196 s
     - 160 s
     - none (peaks near 16 ns)
     - yes
   * - zap
     - KLU
     - 160 s
     - 144 s
     - 0.06 mV at most
     - yes
   * - hd
     - 2 us in place of 4 us
     - 77 s
     - 37 s
     - none to 0.001 dB
     - yes
   * - hd
     - KLU
     - 37.1 s
     - 36.1 s
     - none
     - no, no gain
   * - ramp
     - KLU
     - 7.4 s
     - 8.0 s
     - none
     - no, no gain
   * - model bench
     - the ramp's return pin grounded (note 13)
     - 67 s
     - 42 s
     - model PS peak by 0.9 mV
     - yes

The "before" figures of the fixture rows are those of the sign-off run
before the change, where eight runs share the machine, and a deck run alone
takes about 0.7 of that time. KLU is set by ``.option klu`` in hbm_ps,
hbm_nd and zap alone. None of them runs .noise, which KLU breaks, and the
other benches keep the default solver. The hd run ends after two periods,
because fourier reads only the last period and the pad settles within a few
nanoseconds from its operating point.

Each fault is aimed at the shortest bench that fails it.
mp_pad_gate_on_vss fails pad_leakage (padleak, under 1 s a corner).
narrow_pad_devices fails nd_pad_typical (zap at typical only), because no
shorter bench sees a narrow pad device by a row that is met: nd_peak on
hbm_nd is out of reach and fails already. wide_pad_devices fails model_cap,
the figure of the model that one circuit fault must move. pad_cap would
catch it on padcap in a few seconds, but pad_cap is not a figure of the
model. The grounded return pin took that fault's model run at fast_hot from
270 s to 55 s.

The table below gives the CPU time of each bench and fault of one sign-off
run, before and after, summed over its corners, samples and faults' builds.

.. list-table:: CPU time of one sign-off of esd_pad, 8 cores, second pair of runs
   :header-rows: 1

   * - Runs
     - Count
     - Before
     - After
     - Ratio
   * - hbm_ps
     - 33
     - 1792 s
     - 630 s
     - 0.35
   * - zap
     - 4
     - 1556 s
     - 475 s
     - 0.31
   * - fault wide_pad_devices
     - 5
     - 408 s
     - 137 s
     - 0.34
   * - hd
     - 3
     - 245 s
     - 93 s
     - 0.38
   * - fault narrow_pad_devices
     - 3
     - 226 s
     - 93 s
     - 0.41
   * - model
     - 3
     - 217 s
     - 78 s
     - 0.36
   * - ramp
     - 30
     - 176 s
     - 134 s
     - 0.76
   * - hbm_nd
     - 3
     - 168 s
     - 59 s
     - 0.35
   * - the rest (padcap, padleak, leakage, extraction, fits, fault builds)
     - 21
     - 70 s
     - 52 s
     - 0.74
   * - whole sign-off, user and system
     - 105
     - 4874 s
     - 1767 s
     - 0.36

The same machine gave quite different times for the same run. The first
pair of runs took 4437 s before (while another job of two ngspice runs
shared the machine for its first 15 minutes) and 2317 s after, a ratio of
0.52, and the second pair 4874 s and 1767 s, a ratio of 0.36. The two runs
after the change gave equal figures. The wall time of the sign-off was
1100 s before in both pairs, and 504 s and 382 s after.

Every figure of the sign-off report was compared between the run before
the changes and a run with the fixture, KLU, stop time and hd changes alone
(142 values, each corner and sample). The largest change was 0.023%
(protect at fast_hot, 2.04531 V to 2.04577 V), and every pad voltage moved
by less than 1 mV. The mismatch samples kept their draws: nclamp_on moved by
at most 0.11 ns in any sample, and the mean and spread over the ten samples
of each corner moved by less than 0.05 ns. The model bench's grounded
return pin moved ps_error_pct from 0.113% to 0.124% at typical and from
0.151% to 0.161% at fast_hot, the model's PS peak by 0.9 mV. Run at half
its step cap (35 ps) on the present path resistors, the old form gave
0.129% and 0.153% and the new form 0.122% and 0.156%, the model's PS peak
within 0.6 mV of each other, so both forms converge to the same figure and
the new one, which runs at every corner and cap, stays. The change of the
path resistors (note 22) came after these comparisons and moves the pad
voltages by design.

24. Model agreement that can fail
=================================

model_agreement holds the model's PS peak within 10% of the transistors'.
The clamp and pad device laws are fitted on current ramps of the zap's own
slope and range, so the PS peak agrees within 0.2%, and a model with its rail
resistance left out still gave 7.6%, inside that limit. The model bench now
runs both zaps on both sides and judges each by its peak and by its
waveform.

The transistor ND zap is benches/model/zap_nd.sp, the circuit of hbm_nd
(negative 2 kV on PAD, VDD grounded) over its first 100 ns with uic, beside
zap_ps.sp. The model testbench runs the model's ND zap after its PS zap and
writes VDD over the pad, as hbm_nd measures it. benches/model/agreement.py
reads the four tables and prints the figures below.

.. list-table:: Figures of agreement.py
   :header-rows: 1

   * - Figure
     - Meaning
   * - ps_error_pct, nd_error_pct
     - magnitude of the error of the model's peak against the transistors' peak, in percent of the latter
   * - ps_rms_mv, nd_rms_mv
     - rms difference of the model's pad voltage from the transistors' over 2 ns to 100 ns, both interpolated linearly on one 0.1 ns grid

The first 2 ns, where the pins ring at the edge, are left out of the rms. A
table that is garbled, whose time does not rise, that misses a column or
that does not cover the window stops the bench with no figure printed. The
rows of signoff/esd_pad.toml are given below.

.. list-table:: Model rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ps_error
     - model.ps_error_pct
     - at most 2%
   * - nd_error
     - model.nd_error_pct
     - at most 2%
   * - ps_wave
     - model.ps_rms_mv
     - at most 100 mV
   * - nd_wave
     - model.nd_rms_mv
     - at most 100 mV

Both transistor zaps stored three points between 50 ns and 100 ns, 20 ns
apart, under the deck's 20 ns step cap. The straight line between them gave
ps_rms_mv 10.74 mV at typical, against 9.61 mV with the points that a 1 ns
cap adds (single runs of zap_ps.sp against the model's rows at typical), so both decks now cap the step at 1 ns. That adds about 70 points
and leaves both peaks unchanged to 0.01 mV. Both decks also take KLU, as hbm_ps and hbm_nd do, which moved the
peaks by less than 0.02 mV and took zap_ps.sp from 13.0 s and 13.9 s of CPU
to 11.0 s and 11.8 s in two pairs of single runs at typical.

The figures of the model against the transistor netlist (pad_devices and
clamp_n extracted, clamp_p, trigger_n and trigger_p from their schematics)
are given below. Each comes from ``signoff sim signoff/esd_pad.toml model
--corner CORNER -j 1`` on the tree of 76fe106, run once at each corner. The
transistor peaks agree with the ps_pad and nd_pad figures of the CI run to
the digits given there.

.. list-table:: Model against transistors, model bench on 76fe106
   :header-rows: 1

   * - Corner
     - PS peak, transistors and model
     - ps_error_pct
     - ND peak, transistors and model
     - nd_error_pct
     - ps_rms_mv
     - nd_rms_mv
   * - typical
     - 7.9286 V, 7.9384 V
     - 0.124
     - 8.2269 V, 8.2186 V
     - 0.101
     - 9.61
     - 13.23
   * - slow_cold
     - 8.5880 V, 8.5951 V
     - 0.083
     - 8.6938 V, 8.6814 V
     - 0.142
     - 13.47
     - 17.83
   * - fast_hot
     - 7.5574 V, 7.5696 V
     - 0.161
     - 7.8890 V, 7.8867 V
     - 0.029
     - 12.97
     - 11.76

Every row is met at the three corners, the peak errors with at least 12
times margin and the rms errors with at least 5.6 times.

The planted fault tests/faults/model_no_rail_resistance.patch drops the rail
term of the die curve (ps_rail_r in PS, nd_rail_r in ND, about 0.5 Ohm at
every corner) from the model's HBM path. Its entry names ps_error. It was applied
by hand to a copy of the project and the model bench was run there at each
corner, with the results below. Every row of the four fails at every corner,
while model_agreement still holds at 7.0% to 7.9%.

.. list-table:: Model without its rail resistance, model bench on a patched copy
   :header-rows: 1

   * - Corner
     - ps_error_pct
     - nd_error_pct
     - ps_rms_mv
     - nd_rms_mv
   * - typical
     - 7.566
     - 7.509
     - 494.77
     - 496.75
   * - slow_cold
     - 7.012
     - 7.149
     - 481.05
     - 504.89
   * - fast_hot
     - 7.909
     - 7.757
     - 497.18
     - 491.03

The ND zap adds one ngspice run and 100 ns of the model to the bench. One
model bench run at typical took 35.9 s, 45.5 s and 38.3 s of CPU (user and
system) on d81134b and 58.5 s, 58.3 s and 54.5 s with the ND zap, the last
two of each alternating on one machine shared with other work. The fault
costs one such run at each corner of a sign-off.

tests/fit/run checks agreement.py on triangles whose peaks and offsets are
known, on tables of uneven and even times: the peak errors of PS and ND
apart with the model above and below, the larger of two humps in either
order, a flat offset of 50 mV and 20 mV, and a ramp from 0 V to 0.1 V, which
must give 57.75 mV, in either mode with none in the other. It refuses a peak
at the end of a run, a garbled table, a table whose time goes back, a table
short of the window, a PS table given as the ND one, and an ND table that
is missing or not given. tests/model/run checks the testbench's PS and ND rows against the
series law of the die from 1 ns to 20 ns and refuses a missing +nd_out.
``make check-fit`` and ``make check-model`` pass. The CI run of 2f89558,
with the local clamp of section 25 in the die, gives ps_error 0.116%, 0.079%
and 0.153%, nd_error 0.110%, 0.144% and 0.037%, ps_wave 10.12, 12.05 and
13.59 mV and nd_wave 13.31, 18.32 and 11.19 mV at typical, slow_cold and
fast_hot, and its fault run fails ps_error with model_no_rail_resistance.

25. CDM bench
=============

The CDM fixture (benches/cdm_fixture.inc) charges the die against a grounded
field plate and discharges it through the pad pin. The VSS network has 4 pF
to the plate and the VDD network 1 pF for a positive charge, and the split is
reversed for a negative one, because a positive charge sits mostly in the
p-substrate and a negative one mostly in the n-wells (Analysing CDM ESD
Protection from the Circuit Designer's Point of View, section on the charging
of the whole chip). With the pad pin's 0.5 pF the charged device is 5.5 pF.
The pin leads through a spark and a pogo pin (96 Ohm, 1 nH) to ground through
the 1 Ohm sense resistor, a loop of 97.2 Ohm.

A die charged to 500 V failed its operating point (gmin and source stepping
both failed, and the transient operating point ran for 13 minutes before it
was stopped), while one at 5 V solved at once. The fixture therefore runs in
the frame of the die: the die sits at 0 V, held there by 100 MOhm for the
operating point, and the plate and the tester ground are driven to minus the
charge level. The spark is a source that holds the level across the gap and
collapses to zero over 50 ps at 100 ps. Every device sees the voltages of
the charged die, and the operating point is the charged state, so no run
needs uic.

Calibrated into a short (test case cdm_source_short), 500 V gives a first
peak of 5.02 A, a 10-90% rise of 124 ps and 0.40 ns at half height, against
targets of 5.0 A within 10%, under 250 ps and 0.3 to 0.6 ns. These targets
are this project's calibration within the ranges published for the small
verification module of ANSI/ESDA/JEDEC JS-002, whose waveform tables were not
available.

25.1 Discharge paths
--------------------

The paths below were worked out from the netlist before the bench was run.
V_MN and V_MP are the drops of MN_PAD and MP_PAD at the current they carry,
and V_rail is the pad cell's VDD-VSS. The protected gate is an hv NMOS with
its gate on the pad and its source and bulk on the pad cell's VSS, so its
oxide sees pad to VSS, and a PMOS input would see VDD to pad.

.. list-table:: Discharge paths through the pad
   :header-rows: 1

   * - Event
     - Path
     - Devices
     - Across the gate
   * - positive, VSS share (4 pF)
     - VSS network to the pad
     - MN_PAD drain junction forward and its channel in reverse (the gate at VSS is above the pad)
     - V_MN from VSS to pad, V_rail + V_MN from VDD to pad
   * - positive, VDD share (1 pF)
     - VDD network to VSS, then to the pad
     - the rail clamps at the supply pins over 0.5 Ohm of rail each way, or a clamp on the pad cell's own rails, then MN_PAD
     - V_rail + V_MN from VDD to pad
   * - negative, VDD share (4 pF)
     - pad to the VDD network
     - MP_PAD drain junction forward and its channel in reverse
     - V_MP from pad to VDD, V_MP + V_rail from pad to VSS
   * - negative, VSS share (1 pF)
     - pad to VDD, then to the VSS network
     - MP_PAD, then the rail clamps over the rails, or a clamp on the pad cell's rails
     - V_MP + V_rail from pad to VSS
   * - either, split reversed
     - as above, with 4 pF crossing the rails
     - as above
     - V_rail carries four times the current
   * - none
     - MN_PAD in a negative event, MP_PAD in a positive one
     - drain junction reversed and channel off, and the kit's models have no snapback
     - no path in simulation

In silicon a negative pad over VSS would also find MN_PAD's parasitic npn in
snapback, which the kit's sg13_hv models do not carry, so the rail path
carries that current here. The rail clamps cannot help in the first few
hundred picoseconds, because their detectors and inverters take that long
to raise the clamp gates, so V_rail rises until the rail's own capacitance
has taken the charge.

25.2 First run
--------------

On the pad as it stood (commit bdfd4c8, ``signoff sim`` of the cdm bench once
at each corner, pad_devices and clamp_n extracted, the rest schematic) the
gate saw far more than 7 V at both levels. The pad cell's VDD-VSS reached
8.4 V, and at -500 V typical the pad stood 14.4 V over VDD while MP_PAD
carried 3.9 A. That drop is the kit's junction model: rjundo = 5000 l/w puts
about 200 Ohm in series with each 10 um drain junction, 3.4 Ohm over the 58
fingers of MP_PAD, and the same resistance sets the PS and ND peaks of the
HBM rows (section 10). The gate figure at each level is the larger of its
two events.

.. list-table:: CDM figures of the pad before the local clamp
   :header-rows: 1

   * - Corner
     - gate at 250 V
     - gate at 500 V
     - pad cell VDD-VSS at 500 V
     - pin current at 500 V
   * - typical
     - 15.56 V
     - 24.58 V
     - 8.42 V
     - 4.89 A
   * - slow_cold
     - 16.64 V
     - 26.96 V
     - 8.55 V
     - 4.86 A
   * - fast_hot
     - 15.03 V
     - 23.30 V
     - 8.33 V
     - 4.90 A

With the gate on the pad, the gate can never see less than the pad device
drop, which is about 7 V at 2.5 A and 14 V at 5 A at this width. Holding
7 V at 500 V would need a drop of about 5 V at 5 A, about three times the
width of both pad devices, which would take the pad capacitance above
1.1 pF. A rail clamp
alone therefore lowers only the V_rail part of the figure, and the gate
needs a secondary stage between it and the pad.

25.3 Attempt 1, a local clamp on the pad cell's rails
-----------------------------------------------------

pad_clamp is a gate-coupled NMOS between the pad cell's own VDD and VSS: ten
units of 200 um (2000 um), a 4 pF cap_cmim from VDD to the gate and 200 Ohm
of rppd from the gate to VSS. The gate follows about half of a fast rail
step at once, and its 1.7 ns time constant passes the CDM edge while it
keeps the clamp off on supply ramps and hot plugs. It was sized in scratch
runs at -500 V typical with an ideal coupling capacitor and resistor, which
gave the pad cell's VDD-VSS below.

.. list-table:: Local clamp sizing, -500 V at typical, ideal coupling parts
   :header-rows: 1

   * - Clamp width
     - Coupling, hold resistor
     - VDD-VSS
   * - none
     -
     - 8.42 V
   * - 2000 um
     - 2 pF, 5 kOhm
     - 5.56 V
   * - 2000 um
     - 10 pF, 5 kOhm
     - 5.35 V
   * - 2000 um
     - 20 pF, 200 Ohm
     - 5.30 V
   * - 2000 um
     - 4 pF, 200 Ohm
     - 5.45 V
   * - 4000 um
     - 10 pF, 5 kOhm
     - 4.93 V
   * - 5000 um
     - 25 pF, 1 kOhm
     - 4.76 V
   * - 10000 um
     - 50 pF, 1 kOhm
     - 4.30 V

The rail gains little beyond 2000 um, because the clamp's channel is not
the only drop left. With the kit's cap_cmim and rppd the cell holds the rail
to 4.79 V to 4.93 V over the corners. The gate figure falls by 2 to 4 V and
stays far above 7 V, since the pad device drop is untouched (``signoff sim``
of the cdm bench once at each corner on the tree of 0d34e28, pad_devices and
clamp_n extracted, the rest schematic).

.. list-table:: CDM figures with the local clamp
   :header-rows: 1

   * - Corner
     - gate at 250 V
     - gate at 500 V
     - pad cell VDD-VSS at 500 V
     - pin current at 500 V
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

The local clamp costs no pad capacitance, since it sits between the rails.
At typical (``signoff sim`` of zap, hbm_ps, leakage, ramp and model once on
the same tree) the PS, NS, PD and ND pad voltages moved by less than 1 mV
(7.9286, 6.0573, 5.7585 and 8.2269 V), nclamp_on and pclamp_on read
651.2 ns and 768.5 ns against 651.3 ns and 768.4 ns of the sign-off run of
d81134b, the supply leakage rose from 6.50 nA to 6.67 nA, the 0.1 ms ramp
drew 1.05 uA at most over its 10 samples, and the model's ps_error_pct read 0.116%. It is kept, and the
project's row cdm_rail holds the pad cell's VDD-VSS in a 500 V event to the
7 V of the rail rows. A planted fault that labels the clamp's drains with a
net that joins nothing fails that row (8.04 V at typical).

The CI run of 2f89558 confirms the CDM figures above to 0.01 V, and the
fault fails cdm_rail there. It also shows that the rail peak at the rail
clamp fell with the local clamp in the die: protect_tt from 2.196 V to
1.931 V, and protect from 2.341 V to 2.010 V at slow_cold, against the CI run
of d81134b. Every zap mode's rail peak fell by 0.23 V to 0.26 V at typical,
while the pad voltages stayed within 1 mV.

25.4 Failures met
-----------------

KLU took the cdm bench from 64 s to 56 s of CPU at typical, but it stopped
with "timestep too small" at the spark's collapse in a +100 V event of the
level search, which the default solver runs through. The bench therefore
stays on the default solver.

The local clamp was first placed inside esd_pad. The pad cell's own
configurations (pad_devices.toml and pad_devices_hc.toml) list only the drawn
pad_devices, so their padcap bench stopped on the unknown pad_clamp. The
clamp now sits in the die of the benches across the pad cell's rails, where
it gives the same CDM figures to 1 mV, and the benches of the pad cell alone
keep to its drawn cell.

The first CI run with the cdm bench failed its spec group: ``signoff run``
refuses a row whose deck never reads {vdd} unless the row says why, and
``signoff sim`` had not shown it. A CDM event is unpowered, so each CDM row
now gives that as its reason, and the second CI run (2f89558) passed.

25.5 Attempts 2 to 4, a secondary stage
---------------------------------------

Attempts 2 to 4 put the protected gate behind a secondary stage: 500 Ohm of
rppd from the pad to a node IN, the largest that the specification allows,
and an hv NMOS and PMOS pair from IN to the pad cell's VSS and VDD. Each is
recorded in full in records/attempts/ (cdm_secondary_wide.rst,
cdm_secondary_small.rst and cdm_secondary_7v.rst), with its decks, its
commands and the runs that were and were not made. The table gives the gate
figure at 500 V and 250 V, the PS, NS, PD and ND pad voltages of the zap
bench and the largest pad capacitance, all at typical except the last two
columns, which are the worst over typical, slow_cold, fast_hot and the
slow-hot crossing (``signoff sim`` on scratch copies of the benches,
pad_devices and clamp_n extracted, the rest schematic; the high-capacitance
figure is pad_devices_hc.toml's plus the stage alone, which a simulation
matched to 0.01 fF).

.. list-table:: CDM attempts, typical, and pad capacitance at its worst corner
   :header-rows: 1

   * - Attempt
     - Gate, 250 V
     - Gate, 500 V
     - PS, NS, PD, ND
     - Pad cap, nominal
     - Pad cap, high capacitance
   * - 1, local clamp (kept)
     - 13.58 V
     - 20.96 V
     - 7.929, 6.057, 5.759, 8.227 V
     - 566.60 fF
     - 597.60 fF
   * - 2, pair 4 x 10 um
     - 5.01 V
     - 7.19 V
     - 7.897, 6.020, 5.727, 8.190 V
     - 601.57 fF
     - 632.57 fF
   * - 3, pair 2 x 1 um
     - 10.39 V
     - 15.32 V
     - 7.918, 6.044, 5.747, 8.214 V
     - 568.77 fF
     - 599.77 fF
   * - 4, pair 6 x 10 um
     - 4.72 V
     - 6.75 V
     - 7.896, 6.019, 5.726, 8.189 V
     - 618.84 fF
     - 649.85 fF

Every pad voltage row holds in each attempt, and each falls by 10 mV to
40 mV, since the stage takes part of the current. The pad leakage rows hold.
The gate figure flattens toward the pad cell's VDD-VSS (4.84 V at 500 V)
plus the pair's drop, so the pair must be wide to reach 7 V: 6 x 10 um each
side holds 6.75 V to 6.82 V at 500 V over the three corners and adds 52 fF,
and 32 x 10 um reaches 5.88 V for 275 fF. The room for such a pair could
only come from the pad devices, whose width the pad voltage rows already
need (the planted fault narrow_pad_devices fails nd_pad_typical).

Attempt 3 is the widest pair that fits the 2.4 fF left on the
high-capacitance extraction. It lowers the gate figure by about 5.6 V at
500 V, to 15.32 V at typical and 16.46 V at slow_cold, and keeps every
row, with 0.23 fF of pad capacitance to spare at the slow-hot crossing.
It is not kept, for three reasons. The gate rows stay unmet at every
corner, by more than 8 V at 500 V. The 0.23 fF is the schematic's figure
of the stage alone, and the drawn route from the pad to the resistor's head
is not in it. And the 500 Ohm adds 2.87 nV/rtHz at IN, beside the 4.07
nV/rtHz of the 1 kOhm source at typical (``.noise`` at 1 MHz,
cdm_secondary_small.rst), which raises the input noise by 22%. The stage was
drawn as xschem/secondary.sch on 111ba23 and is not in the tree, since it is
not placed. A secondary stage is the part that a chip using this pad with a
thin-oxide input, or with room for more than 0.6 pF, would add; its record
gives the sizes and figures for that.

The CDM gate rows therefore stay unmet, in signoff/pending, with the
figures of attempt 1. Analysis and attempts 2 to 4 show that 7 V at 500 V
needs a secondary pair of about 52 fF, which 600 fF of pad capacitance cannot
hold beside pad devices wide enough for the HBM rows.

26. CDM levels
==============

``make cdm-levels`` records the highest CDM level at which the protected
gate holds 7 V, at the three locked corners. The gate figure is that of
benches/measure/cdm_peak.inc, the larger of the pad-to-VSS and VDD-to-pad
voltage of the pad cell over the event. Each event is the circuit of the cdm
bench (benches/records/cdm_level.sp, with the fixture of
benches/cdm_fixture.inc and the die of benches/hbm_fixture.inc) and runs as
its own ngspice job. benches/records/cdm_levels.py places the corner's
header and cells after the deck's title line, sets the level, the charge
split and the decoupling by alterparam after the fixture's own .param lines,
and bisects. It is the command bench cdm_levels of records/cdm_levels.toml,
which includes the sign-off configuration, so pad_devices and clamp_n are
extracted and the other cells come from their schematics. The die is read
from spice/esd_pad.spice and spice/rail_clamp.spice at each run.

The cases are given in the table below. The decoupling sits between vdd_die
and vss_die, the die's supply pins.

.. list-table:: Cases of the CDM level search
   :header-rows: 1

   * - Case
     - Decoupling
     - cdm_split
   * - alone
     - none
     - 1 (4 pF from VSS to the plate in a positive event, from VDD in a negative one)
   * - decap_100p
     - 100 pF
     - 1
   * - decap_1n
     - 1 nF
     - 1
   * - split
     - none
     - -1 (the other way)

Each case is searched in both polarities. The level of a polarity is the
highest level on a 10 V grid from 0 V to 1000 V whose event holds 7 V, found
by bisection in at most 7 events. 0 V is taken as held and 1000 V as failed,
and neither is simulated. A search in which every event held is printed as
990 V or more. The level of a case is the lower of its two polarities. An
event fails the record when ngspice exits non-zero, reports an error, a
timestep too small or a singular matrix, prints a figure other than exactly
once or not as a number, or stops before the deck's 4 ns.

Bisection needs the gate figure to rise with the level. This was checked
once on the die alone at typical, from 50 V to 500 V in 50 V steps
(``signoff sim records/cdm_levels.toml cdm_grid --corner typical -j 1`` on
6e31d00, 311 s of CPU, pad_devices and clamp_n extracted, the rest from
schematics). The figure rises at every step in both polarities, as the table
below shows. The search also fails when the events that it ran do not rise
with the level. The first event of every search, at 500 V, failed at every
corner, so every search fell within the range of that check.

.. list-table:: Gate figure against CDM level, die alone, typical
   :header-rows: 1

   * - Level
     - Positive
     - Negative
   * - 50 V
     - 4.003 V
     - 3.927 V
   * - 100 V
     - 6.985 V
     - 6.717 V
   * - 150 V
     - 9.599 V
     - 9.230 V
   * - 200 V
     - 11.755 V
     - 11.455 V
   * - 250 V
     - 13.583 V
     - 13.289 V
   * - 300 V
     - 15.197 V
     - 14.791 V
   * - 350 V
     - 16.692 V
     - 16.048 V
   * - 400 V
     - 18.210 V
     - 17.122 V
   * - 450 V
     - 19.623 V
     - 18.133 V
   * - 500 V
     - 20.957 V
     - 19.068 V

The levels are given below (``make cdm-levels CDM_JOBS=2`` on 6e31d00,
pad_devices and clamp_n extracted, the rest from schematics, with the local
clamp of 137b6c6 on the pad cell's rails).

.. list-table:: Highest CDM level holding 7 V across the protected gate
   :header-rows: 1

   * - Corner
     - Case
     - Positive
     - Negative
     - Level
   * - typical
     - alone
     - 100 V
     - 100 V
     - 100 V
   * - typical
     - decap_100p
     - 110 V
     - 120 V
     - 110 V
   * - typical
     - decap_1n
     - 110 V
     - 120 V
     - 110 V
   * - typical
     - split
     - 70 V
     - 80 V
     - 70 V
   * - slow_cold
     - alone
     - 90 V
     - 90 V
     - 90 V
   * - slow_cold
     - decap_100p
     - 100 V
     - 110 V
     - 100 V
   * - slow_cold
     - decap_1n
     - 110 V
     - 110 V
     - 110 V
   * - slow_cold
     - split
     - 70 V
     - 70 V
     - 70 V
   * - fast_hot
     - alone
     - 100 V
     - 110 V
     - 100 V
   * - fast_hot
     - decap_100p
     - 120 V
     - 130 V
     - 120 V
   * - fast_hot
     - decap_1n
     - 120 V
     - 130 V
     - 120 V
   * - fast_hot
     - split
     - 80 V
     - 80 V
     - 80 V

The die alone holds 7 V up to 90 V at slow_cold and 100 V at the other
corners, far below the 250 V and 500 V of the cdm bench. Chip decoupling
gains 10 V to 20 V, and 1 nF gains at most 10 V more than 100 pF. At 110 V at typical
with 1 nF the pad cell's VDD-VSS peaks at 0.61 V while the gate sees
6.57 V, so the figure is then the pad device drop at about 1 A of pin
current, which no capacitance on the rails lowers. The split taken the
other way gives the lowest levels (70 V to 80 V), because the larger share
of the charge then has to cross the local and rail clamps to reach the pad
device that conducts. The pad cell's VDD-VSS reaches 2.50 V at 70 V there,
against 1.98 V at 90 V on the die alone (typical, positive). At the next
10 V step above each level the gate figure exceeds 7 V by 0.02 V to 0.55 V.

The first run of the record used KLU, which in single runs took the event
at -250 V at typical from 14.2 s to 12.2 s of CPU and moved its gate figure
by 0.1 mV.
It then stopped with timestep too small at 0.1 ns, the spark's collapse, in
the +100 V event on the die alone at typical, and the search failed there as
it must. The deck is back on Sparse, as the cdm bench is, and every figure
above comes from Sparse.

``make cdm-levels CDM_JOBS=2`` ran 162 events in 1546 s of wall time and
2277 s of user and 15 s of system CPU, about 14.1 s of CPU an event, on a
machine of 8 cores shared with other work. The default CDM_JOBS of 3 runs
the three corners at once.

tests/cdm_levels/run (``make check-cdm-levels``, part of ``make test``) runs
the search against a stand-in ngspice, tests/cases/cdm_levels_fake_ngspice.py,
whose gate figure crosses 7 V at known thresholds that differ with the
polarity, the split and the decoupling. It checks every level found to the
volt, the case level taken from the negative side in three cases and from
the positive side in the split case, and a search with no failing event
flagged open. It refuses a garbled, missing or doubled figure, a non-zero
exit, a timestep too small, a transient that stops at 2.5 ns, a negative
figure, a figure that falls with the level, an unset corner and a missing
deck. It checks the bisection on thresholds across the whole range and its
7 events at most, and the table on result files of one and two corners,
refusing a missing case, a garbled line, a missing file and a corner given
twice. ``make check-cdm-levels`` passes with 50 checks. No CI run and no
``signoff run`` has been made on this record.
