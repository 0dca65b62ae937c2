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
0.6 pF of extracted pad capacitance with 2 kV HBM.

## 1. Block diagram

```
        VDD ───┬──────────────┬───────────────┬───────────────┬──────────────┐
               │              │               │               │              │
            MP_PAD        trigger_n        clamp_n         trigger_p       clamp_p
 PAD ───┬──────┤          rhigh + cmim     NMOS array      cmim + rhigh    PMOS array
        │      │          inverter ──────► gate_n          inverter ─────► gate_p
 (bond  │   MN_PAD            │               │               │              │
  pad)  │      │              │               │               │              │
        VSS ───┴──────────────┴───────────────┴───────────────┴──────────────┘
        esd_pad (pad cell)    rail_clamp, off the pad
```

The cells are listed below.

| Cell | Source | Ports | Content |
|---|---|---|---|
| pad_devices | xschem/pad_devices.sch, layout/pad_devices.tcl | PAD VDD VSS | MN_PAD 480 um (48 x 10 um, L 0.45 um), MP_PAD 640 um (64 x 10 um, L 0.4 um), drain area and perimeter of the drawn layout, bond pad |
| clamp_n | xschem/clamp_n.sch | VDD VSS GATE | 20 units of sg13_hv_nmos 200 um, L 0.45 um (4000 um) |
| clamp_p | xschem/clamp_p.sch | VDD VSS GATE | 30 units of sg13_hv_pmos 200 um, L 0.4 um (6000 um) |
| trigger_n | xschem/trigger_n.sch | VDD VSS GATE | rhigh 1 MOhm from VDD, cap_cmim 3.7 pF to VSS, inverter 240 um / 80 um |
| trigger_p | xschem/trigger_p.sch | VDD VSS GATE | cap_cmim 3.7 pF from VDD, rhigh 1 MOhm to VSS, inverter 80 um / 240 um |
| esd_pad | spice/esd_pad.spice | PAD VDD VSS | pad_devices with the resistance of its drawn paths |
| rail_clamp | spice/rail_clamp.spice | VDD VSS | both detectors and clamps with estimated gate and bus loads |

## 2. Results

The table gives the worst figure of each row of the specification over the
three corners (typical: tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C, wcs
passives; fast_hot: ff, 3.6 V, 85 C, bcs passives), with 10 mismatch samples
at each corner where the row asks for them. Every figure comes from the
schematic with estimated wire loads. The run named "CI" is
`signoff run signoff/esd_pad.toml`, started by `make test` in .ci/run on a
clean clone. No cell is drawn yet, so no figure comes from an extracted
layout, and the model is not built.

| Row | Limit | Worst figure | At | Run | Source | Status |
|---|---|---|---|---|---|---|
| protect_tt, rail peak over PS, ND, VDD-VSS | at most 7 V | 2.11 V | typical | CI | schematic | met |
| protect, rail peak over PS, ND, VDD-VSS | at most 7 V | 2.22 V | slow_cold | CI | schematic | met |
| pad_cap, 100 MHz, 0 V to VDD | at most 600 fF | 496.7 fF | slow_cold | CI | schematic | met on the schematic, layout pending |
| pad_cap_flatness | at most 10% | 6.41% | fast_hot | CI | schematic | met on the schematic, layout pending |
| ps_peak, PS pad to VSS at 2 kV | at most 7 V | 13.05 V | slow_cold | CI | schematic | open (11.80 V typical) |
| nd_peak, ND VDD to pad at 2 kV | at most 7 V | 11.20 V | slow_cold | CI | schematic | open (10.86 V typical) |
| nclamp_on | at least 500 ns | 844 ns | fast_hot | CI | schematic, mismatch | met |
| pclamp_on | at least 500 ns | 854 ns | slow_cold | CI | schematic, mismatch | met |
| ramp_current, 0.1 ms ramp | at most 100 uA | 0.75 uA | fast_hot | CI | schematic, mismatch | met |
| supply_leakage, 3.3 V, 27 C | at most 2 uA | 0.002 uA | typical | CI | schematic | met |
| pad_leakage, 85 C | at most 20 nA | 17.5 nA | fast_hot | CI | schematic | met |
| hd2 (stretch) | at most -70 dBc | -92.9 dBc | fast_hot | CI | schematic | met on the schematic, layout pending |
| hd3 (stretch) | at most -70 dBc | -101.0 dBc | fast_hot | CI | schematic | met on the schematic, layout pending |
| model_agreement | at most 10% | none | | none | | open, model not built |

The project's own configuration adds the rows below, from the same run.
The pad voltage rows exist because the rail rows alone cannot see a weakened
pad device. Each is held to 5% above the figure recorded at its corner.

| Row | Limit | Worst figure | At | Run | Source | Status |
|---|---|---|---|---|---|---|
| release, hot plug to both gates released and VDD within 1% | at most 30 us | 11.85 us | slow_cold | CI | schematic | met |
| ps_pad, PS zap, pad to VSS | 12.39 V, 13.70 V, 11.97 V | 11.80 V, 13.05 V, 11.40 V | each corner | CI | schematic | met |
| ns_pad, NS zap, VSS to pad | 8.72 V, 9.01 V, 8.55 V | 8.30 V, 8.58 V, 8.14 V | each corner | CI | schematic | met |
| pd_pad, PD zap, pad to VDD | 9.70 V, 10.95 V, 9.32 V | 9.24 V, 10.43 V, 8.88 V | each corner | CI | schematic | met |
| nd_pad, ND zap, VDD to pad | 11.41 V, 11.76 V, 11.19 V | 10.86 V, 11.20 V, 10.66 V | each corner | CI | schematic | met |

Corners in the last four rows are given in the order typical, slow_cold and
fast_hot.

The PS and ND peaks are set by the bulk resistance that the kit's sg13_hv
card places in series with every drain junction, and doc/design_notes.rst
records the sizing attempts and the highest HBM level that holds 7 V.
signoff/pending lists every open row and every part not built yet.

## 3. Use

`make` builds the xschem netlists into build/ and runs every bench at the
typical corner, printing one line per figure. `make test` is the CI check: it
builds from source, runs the tests of the bench measurements and then
`signoff run` on each configuration in signoff/.

```
make
make test
```

`make records` runs the longer records outside CI (pad device drop at
1.33 A and the HBM level sweep) at the three corners. .ci/run installs the
system packages, prints signoff/pending and calls `make test`.

## 4. Tools

The project needs the tools below on PATH, and the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in signoff/, required |
| xschem | netlists of the leaf cells |
| ngspice | every bench, with the kit's OSDI models |
| python3 | tests of the bench measurements (tests/measure/run) |
| make, sed, grep, awk | build |

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failure on the pending list.

## 5. Verdict

ps_peak, nd_peak and model_agreement are open, and the layouts, the model and
the datasheet are not built yet, so the design is not signed off.

Verdict of `signoff run signoff/esd_pad.toml` in CI: SIGNOFF OPEN
