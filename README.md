# easel-clamp: esd_pad analog input pad protection

esd_pad protects one analog input of an image-sensor chip on IHP SG13G2, in
the 3.3 V sg13_hv domain. It replaces a ggNMOS input clamp, whose large and
bias-dependent junction capacitance distorts the test signal that feeds the
column ADC. The pad carries two small complementary devices: MN_PAD
(sg13_hv_nmos, gate, source and bulk at VSS) and MP_PAD (sg13_hv_pmos, gate,
source and bulk at VDD). The NMOS junction capacitance falls with pad voltage
while the PMOS one rises, so their sum stays nearly flat over the swing. The
HBM current is taken between the rails by two RC-triggered clamps placed off
the pad, an NMOS clamp driven by an R-over-C detector and a PMOS clamp driven
by a C-over-R detector, each through one inverter. The target is at most
0.6 pF of extracted pad capacitance with 2 kV HBM. The pad devices with their
bond pad, guard rings and collector rings, and the NMOS clamp array, are
drawn in Magic Tcl. The pad capacitance and pad leakage rows are judged on
the pad cell alone, with pad_devices extracted. Every other row is judged on
the whole die, with both drawn cells extracted and the other cells from
their schematics. A timed SystemVerilog model of the
pad (model/esd_pad_model.sv) serves the chip's simulations, and
doc/datasheet.rst is the datasheet, with its plots in doc/plots/.

## 1. Block diagram

```
        VDD ───┬──────────┬──────────────┬───────────────┬───────────────┬──────────────┐
               │          │              │               │               │              │
            MP_PAD    pad_clamp      trigger_n        clamp_n         trigger_p       clamp_p
 PAD ───┬──────┤      NMOS 2000 um   rhigh + cmim     NMOS array      cmim + rhigh    PMOS array
        │      │      gate on cmim   inverter ──────► gate_n          inverter ─────► gate_p
 (bond  │   MN_PAD    and rppd           │               │               │              │
  pad)  │      │          │              │               │               │              │
        VSS ───┴──────────┴──────────────┴───────────────┴───────────────┴──────────────┘
        esd_pad (pad cell)               rail_clamp, off the pad
```

The cells are listed below. pad_devices and clamp_n are drawn and pass DRC
and LVS, and the other four are simulated as schematics.

| Cell | Source | Ports | Content |
|---|---|---|---|
| pad_devices | xschem/pad_devices.sch, layout/pad_devices.tcl | PAD VDD VSS | bond pad (TopMetal2, 80 um, 66 um opening), MN_PAD 520 um (52 x 10 um, L 0.45 um), MP_PAD 580 um (58 x 10 um, L 0.4 um), one instance a finger with the drawn junctions, a guard ring and a collector ring round each device, 17,048 um2 |
| pad_clamp | xschem/pad_clamp.sch | VDD VSS | 10 units of sg13_hv_nmos 200 um, L 0.45 um (2000 um), gate coupled to VDD by cap_cmim 4 pF and held to VSS by rppd 200 Ohm, beside the pad cell on its rails for CDM, placed in the die of the benches |
| clamp_n | xschem/clamp_n.sch, layout/clamp_n.tcl | VDD VSS GATE | 20 units of sg13_hv_nmos 200 um, L 0.45 um (4000 um), gate strap fed from the middle, 5,847 um2 |
| clamp_p | xschem/clamp_p.sch | VDD VSS GATE | 120 units of sg13_hv_pmos 200 um, L 0.4 um (24000 um) |
| trigger_n | xschem/trigger_n.sch | VDD VSS GATE | rhigh 1 MOhm from VDD, cap_cmim 3.7 pF to VSS, inverter 240 um / 80 um |
| trigger_p | xschem/trigger_p.sch | VDD VSS GATE | cap_cmim 3.1 pF from VDD, rhigh 1 MOhm to VSS, inverter 160 um / 480 um |
| esd_pad | spice/esd_pad.spice | PAD VDD VSS | pad_devices with the resistance of its drawn HBM paths at the corner's metal |
| rail_clamp | spice/rail_clamp.spice | VDD VSS | both detectors and clamps, the drawn clamp_n metal resistance, the estimated clamp_p metal resistance, and the estimated gate and bus routes between cells |

## 2. Results

The table gives the worst figure of each row of the specification over the
three corners (typical: tt, 3.3 V, 27 C, nominal metal; slow_cold: ss, 3.0 V,
-40 C, wcs passives, high-end metal resistance; fast_hot: ff, 3.6 V, 85 C,
bcs passives, low-end metal resistance), with 10 mismatch samples at each
corner where the row asks for them. The Source column says what was
simulated:

* extracted: the bench holds the pad cell alone, with pad_devices extracted
  (capacitance extraction, the drawn metal resistance kept in
  esd_pad.spice).
* mixed: pad_devices and clamp_n extracted, clamp_p, trigger_n and trigger_p
  from their schematics, with the estimated loads of rail_clamp.spice.
* high C: pad_devices extracted in the kit's high-capacitance style
  (ngspice(hrhc)).
* model: the SystemVerilog model, with parameters fitted from mixed runs.

The sign-off report calls a row met "on the schematic" when any cell of its
run comes from a schematic, so every mixed row reads that way there. The run
named CI is `signoff run` of each configuration, started by `make test` in
.ci/run on a clean clone of 2f89558 with an empty HOME.

| Row | Limit | Worst figure | At | Run | Source | Status |
|---|---|---|---|---|---|---|
| protect_tt, rail peak over PS, ND, VDD-VSS | at most 7 V | 1.93 V | typical | CI | mixed | met |
| protect, rail peak over PS, ND, VDD-VSS | at most 7 V | 2.01 V | slow_cold | CI | mixed | met |
| pad_cap, 100 MHz, 0 V to VDD | at most 600 fF | 559.3 fF | slow_cold | CI | extracted | met |
| pad_cap_flatness | at most 10% | 6.14% | fast_hot | CI | extracted | met |
| ps_peak, PS pad to VSS at 2 kV | at most 7 V | 8.59 V | slow_cold | CI | mixed | out of reach (7.93 V typical, 7.56 V fast_hot) |
| nd_peak, ND VDD to pad at 2 kV | at most 7 V | 8.69 V | slow_cold | CI | mixed | out of reach (8.23 V typical, 7.89 V fast_hot) |
| nclamp_on | at least 500 ns | 620 ns | fast_hot | CI | mixed, mismatch | met |
| pclamp_on | at least 500 ns | 763 ns | slow_cold | CI | mixed, mismatch | met |
| ramp_current, 0.1 ms ramp | at most 100 uA | 1.73 uA | fast_hot | CI | mixed, mismatch | met |
| supply_leakage, 3.3 V, 27 C | at most 2 uA | 0.0067 uA | typical | CI | mixed | met |
| pad_leakage, 85 C | at most 20 nA | 11.6 nA | fast_hot | CI | extracted | met |
| hd2 (stretch) | at most -70 dBc | -92.0 dBc | fast_hot | CI | mixed | met |
| hd3 (stretch) | at most -70 dBc | -101.4 dBc | fast_hot | CI | mixed | met |
| model_agreement, model PS peak against transistors | at most 10% | 0.15% | fast_hot | CI | model against mixed | met |

The project's own configurations add the rows below, from the same run. The
pad voltage rows exist because the rail rows alone cannot see a weakened pad
device. Each holds its mode to at most 5% above the figure recorded at its
corner, and none has been recorded upward since. The slow_hot column is
slow_cold with the temperature raised to 85 C, the worst crossing for the pad
voltage and the pad capacitance.

| Row | Limit | Worst figure | At | Run | Source | Status |
|---|---|---|---|---|---|---|
| model_cap, model pad capacitance through its signal path | at most 600 fF | 558.2 fF | slow_cold | CI | model | met |
| ps_error, model PS peak against transistors | at most 2% | 0.153% | fast_hot | CI | model against mixed | met |
| nd_error, model ND peak against transistors | at most 2% | 0.144% | slow_cold | CI | model against mixed | met |
| ps_wave, rms of the model's PS pad voltage against transistors, 2 ns to 100 ns | at most 100 mV | 13.59 mV | fast_hot | CI | model against mixed | met |
| nd_wave, rms of the model's ND pad voltage against transistors, 2 ns to 100 ns | at most 100 mV | 18.32 mV | slow_cold | CI | model against mixed | met |
| cdm_gate_250, protected gate in a 250 V CDM event, either sign | at most 7 V | 14.69 V | slow_cold | CI | mixed | not met (13.58 V typical, 13.15 V fast_hot) |
| cdm_gate_500, protected gate in a 500 V CDM event, either sign | at most 7 V | 23.17 V | slow_cold | CI | mixed | not met (20.96 V typical, 19.86 V fast_hot) |
| cdm_rail, pad cell VDD-VSS in a 500 V CDM event | at most 7 V | 4.93 V | fast_hot | CI | mixed | met |
| release, hot plug to both gates released and VDD within 1% | at most 30 us | 11.54 us | slow_cold | CI | mixed | met |
| pad_cap_slow_hot, slow transistors at 85 C | at most 600 fF | 566.6 fF | slow_cold, 85 C | CI | extracted | met |
| pad_cap of the drawn pad_devices alone (pad_devices.toml) | at most 600 fF | 559.3 fF | slow_cold | CI | extracted | met, DRC and LVS clean |
| pad_cap on the high-capacitance extraction (pad_devices_hc.toml) | at most 600 fF | 597.6 fF | slow_hot (ss, 3.0 V, 85 C) | CI | high C | met, 584.6, 590.3, 579.4 fF at the locked corners |
| clamp_n_drop, 0.67 A, gate on drain (clamp_n.toml) | at most 3 V | 1.82 V | slow_cold | CI | extracted clamp_n | met, DRC and LVS clean |
| ps_pad, PS zap, pad to VSS | 8.19, 8.67, 7.92, 8.84 V | 7.929, 8.588, 7.557, 8.754 V | each corner | CI | mixed | met |
| ns_pad, NS zap, VSS to pad | 6.22, 6.45, 6.04, 6.60 V | 6.057, 6.441, 5.799, 6.588 V | each corner | CI | mixed | met |
| pd_pad, PD zap, pad to VDD | 5.94, 6.34, 5.74, 6.45 V | 5.759, 6.335, 5.467, 6.436 V | each corner | CI | mixed | met |
| nd_pad, ND zap, VDD to pad | 8.47, 8.77, 8.22, 8.99 V | 8.227, 8.694, 7.889, 8.905 V | each corner | CI | mixed | met |

Corners in the last four rows are given in the order typical, slow_cold,
fast_hot and slow_hot. PD at slow_cold keeps 4.7 mV and NS 8.8 mV of their
limits, so these rows bind any change that adds resistance to the pad cell's
paths. The clamp_n_drop figure leaves out the cell's drawn
metal resistance (47 mOhm and 43 mOhm nominal), which adds about 60 mV.

The pad capacitance holds 600 fF on the kit's high-capacitance extraction
with 2.4 fF to spare at the slow-hot crossing, and on the nominal extraction
with 33.4 fF. With every wiring capacitor of the nominal extraction at 1.23
times its value, the largest ratio of maximum to target in the kit's process
specification (section 2.17), it reaches 610.9, 616.6, 605.6 and 623.9 fF at
typical, slow_cold, fast_hot and slow_hot (`make cap-max`, extracted). That
is a bound that no row holds. doc/design_notes.rst (sections 16 and 19) gives
the capacitance budget and the attempts.

The PS and ND peaks are set by the bulk resistance that the kit's sg13_hv
card places in series with every drain junction, and the specification's
lock records ps_peak and nd_peak as out of reach within the 600 fF of
pad_cap. Its three attempt records are in records/attempts/. The pad
devices were narrowed by two fingers each for the margin on the
high-capacitance extraction, and the path resistors now follow the corner's
metal and the cuts counted on the drawing, so the present figures (8.59 V
and 8.69 V at slow_cold) are above the best of the recorded attempts
(8.26 V and 8.36 V, note 10). The table below gives the highest HBM level
whose peak still holds the 7 V of ps_peak and nd_peak, beside the 2 kV
figures (`make hbm-sweep`, mixed).

| Mode | typical | slow_cold | fast_hot | Peak at 2 kV, worst |
|---|---|---|---|---|
| PS, pad to VSS | 1671 V | 1515 V | 1788 V | 8.59 V at slow_cold |
| ND, VDD to pad | 1601 V | 1484 V | 1694 V | 8.69 V at slow_cold |

The crossings that the locked corners leave out (slow and fast transistors
at both ends of the temperature and supply ranges, and each against the other
corner of the passives) were run once, mixed (`make crossings`,
doc/design_notes.rst, section 13). Every row holds there except ps_peak and
nd_peak, whose worst figures are 8.75 V and 8.90 V with slow transistors at
85 C (the slow_hot rows of the CI run). The pad capacitance and the PS, NS, PD and ND pad voltages are also
highest there, and that case is held by pad_cap_slow_hot, the slow-hot
corner of pad_devices_hc.toml and the slow_hot pad voltage rows.
The supply ramp record was run at the crossings too
(`make supply-ramp-crossings`, mixed). The fastest ramp that draws at most
1 mA is 25 us at the locked corners but 100 us at fast_hot_wcs (ff, 3.6 V,
85 C, wcs passives), where a 50 us ramp draws 4.66 mA, so the datasheet
states 100 us.

signoff/pending lists every open row and every part not built yet.

## 3. Use

The two commands are below. `make` builds the xschem netlists and both
layouts (Magic, into build/layout/) and runs every bench once at the typical
corner, SIM_JOBS signoff jobs at a time (2 by default). For each bench it
prints the figures and the verdict of each row that the configuration judges
at typical (met or missed, with its limit). A row that the configuration
judges only at other corners or conditions, such as ps_pad_slow_cold or
pad_leakage at 85 C, is printed as not judged at typical, and the last line
gives the number of rows met, missed and not judged at typical. A missed row
does not stop `make`, which counts it and goes on to the next bench. A bench
that errs, leaves a figure unmeasured or prints a line that benches/summary.py
can't read stops it. From a clean clone, `make SIM_JOBS=2` took 15 min 0 s
(24.5 min of CPU) on a machine with 8 cores, before the threshold fixture
left the transients, and ended with 17 rows met, 2 missed (ps_peak and
nd_peak) and 14 not judged at typical. `make test` is the CI check: it
builds from source, runs the tests of the bench measurements, the model
fit, the model, the bench summary, the CPU profiler, the CDM level search and
the cut counts of the path resistors against the drawn GDS, and then `signoff run` on each configuration in signoff/ (esd_pad,
pad_devices, pad_devices_hc and clamp_n). Before the sign-off it extracts
the pad cell a second time in the kit's high-capacitance style into
build/extracted/ for pad_devices_hc.

```
make
make test
```

The records below run outside CI, each from its make target.

| Target | Record | Kept in |
|---|---|---|
| `make records` | pad device drop at 1.33 A and the HBM level sweep, three corners | doc/design_notes.rst, section 6 |
| `make supply-ramp` | peak supply and clamp current of ramps from 2 us to 100 us, the fastest ramp drawing at most 1 mA and a 10 ns hot plug through 0.1 Ohm, three corners | doc/design_notes.rst, section 18, and doc/datasheet.rst, section 3.1 |
| `make supply-ramp-crossings` | the same record at the five corner crossings, two at a time | doc/design_notes.rst, section 18, and doc/datasheet.rst, section 3.1 |
| `make crossings` | every bench once at the five corner crossings | doc/design_notes.rst, section 13 |
| `make hd-check` | hd at typical with reltol 1e-5 and a 0.25 ns step | doc/design_notes.rst, section 14 |
| `make cap-max` | pad capacitance with the nominal wiring scaled by 1.23, the largest ratio of maximum to target metal capacitance in the kit's process specification, at four corners | doc/design_notes.rst, section 19, and doc/datasheet.rst, section 7 |
| `make plots` | datasheet plots of the pad capacitance, the PS zap, the peak against HBM level and both drawn cells | doc/plots/, doc/datasheet.rst |
| `make plot-layouts` | the layout plots alone, with the ring detail of pad_devices | doc/plots/, doc/datasheet.rst |
| `make hot-metal` | the zap at the slow-hot crossing with the path metal 23% above its high end | doc/design_notes.rst, section 22 |
| `make cdm-levels` | highest CDM level holding 7 V across the protected gate, die alone, with 100 pF and 1 nF of decoupling and with the charge split the other way, both polarities, three corners | doc/design_notes.rst, section 26, and doc/datasheet.rst, section 6.1 |
| `make cpu-profile` | CPU seconds of each run folder of the esd_pad sign-off, largest first, with the core count, the wall time and the total CPU time | build/cpu_profile/esd_pad.profile |

`make plots` runs `make hbm-sweep` and the model bench at the three corners,
sweeps the model's peak against HBM level at typical, installs matplotlib and
klayout from PyPI into a venv under build/plots and then runs
plots/make_plots.py. Each plot names its run and source in a footnote, and a
missing or unreadable input fails the target.

`make cpu-profile` runs the esd_pad sign-off under benches/cpu_profile.py,
which samples every process of the sign-off each 0.25 s and charges its CPU
time to the folder that it runs in. A run folder is named from
build/signoff/esd_pad/ (spec/zap/typical, spec/hbm_ps/typical_sample_1, or
faults/NAME/run/... for the rerun of a planted fault), and processes
elsewhere, such as signoff itself or the build of a fault in its copy of the
project under /var/tmp, are listed by their full folder. The header of the
profile holds the exact user and system time of the whole sign-off from the
kernel. The sampled figures fall short of it by at most 0.25 s of CPU for
each process, and a process that lives less than 0.25 s can be missed.

.ci/run installs the system packages, checks the tools of the machine image,
prints signoff/pending and calls `make test`. It then prints the ten largest
run folders of the esd_pad sign-off from the profile that `make test` writes,
and its own CPU time. On a clean clone restricted to two cores
(`taskset -c 0,1`), .ci/run of 8cb31b8 took 18 min 45 s of wall time and
33 min 14 s of user CPU, against 32 min 25 s and 57 min 43 s for the tree
before the threshold fixture left the transients, on the same machine
(doc/design_notes.rst, sections 21 and 23). .ci/run of 3618008, which adds the
cdm bench, its fault, the model's ND zap and its fault, took 30 min 9 s of
wall time and 54 min 6 s of user CPU on the same two cores with the machine
otherwise idle, 1.63 times the CPU of 8cb31b8.

## 4. Model

model/esd_pad_model.sv is a timed real-number SystemVerilog model of the pad
for the chip's simulations in Icarus 13 (`iverilog -g2012`). Its signal path
returns the pad voltage for a source voltage and resistance through the
fitted C(V) and pad leakage, and its HBM path returns the pad and rail
voltages of a PS or ND zap at any level. It reads every fitted number at time
zero from a parameter file, which the model bench writes at each corner
(build/signoff/esd_pad/spec/model/CORNER/esd_pad_model.param after `make
test`). The ports, the laws and the agreement with the transistors are in
doc/datasheet.rst, section 8.

```
iverilog -g2012 -o sim.vvp model/esd_pad_model.sv my_testbench.sv
vvp sim.vvp +esd_pad_param=build/signoff/esd_pad/spec/model/typical/esd_pad_model.param
```

## 5. Tools

The project needs the tools below on PATH, and the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in signoff/, required; it runs the kit's KLayout DRC deck, Magic's extraction and Netgen's LVS |
| xschem | netlists of the leaf cells |
| magic | both layouts, from layout/*.tcl |
| ngspice | every bench, with the kit's OSDI models |
| python3 | tests of the bench measurements, the fit, the model, the bench summary, the cut counter, the CPU profiler and the CDM level search (tests/*/run), the CDM level search (benches/records/cdm_levels.py), the model bench's fit, the bench summary of `make`, the CPU profiler (benches/cpu_profile.py) and the venv of `make plots` |
| iverilog, vvp | Icarus Verilog 13, the SystemVerilog model of the pad, its tests and the model bench |
| $PYTHON_EXE | a Python with the klayout module (default /opt/eda/bin/python3), for layout/count_cuts.py, which counts the cuts of the path resistors on the drawn GDS |
| make, sed, grep, awk, patch | build and planted faults |

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failure on the pending list.

## 6. Verdict

ps_peak and nd_peak are not met (8.59 V and 8.69 V at slow_cold against
7 V, out of reach in the specification's lock, each with three recorded
attempts), the CDM gate rows are not met (14.69 V at 250 V and 23.17 V at
500 V at slow_cold against 7 V, with three recorded attempts), and the
negative-swing pad is not built, so the design is not signed off.
signoff/pending lists these five items and nothing else.
pad_devices, pad_devices_hc and clamp_n end in SIGNOFF PASS.

Verdict of `signoff run signoff/esd_pad.toml` in CI: SIGNOFF OPEN
