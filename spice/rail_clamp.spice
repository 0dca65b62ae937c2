* ------------------------------------------------------------------------------
* rail_clamp.spice   RC-triggered NMOS and PMOS rail clamps
* ------------------------------------------------------------------------------

* Extraction is capacitance only, so the metal resistance of the drawn clamp_n
* is kept here, and that of clamp_p is estimated from the same plan. Each
* value is cuts times the resistance per cut plus squares times the sheet
* resistance. Every cut is counted at the full current, which bounds the via
* share from above.
.subckt rail_clamp VDD VSS

* Metal and via resistance at the corner, the kit's nominal, high-end and
* low-end values (metal_corner 0, 1 and -1), in Ohm a cut and Ohm a square.
* metal_corner 2 raises the high-end values by 23%, about the rise of
* aluminium from 27 C to 85 C, for which the kit's files give no coefficient.
* No locked corner uses it.
.param metal_heat  = {metal_corner > 1.5 ? 1.23 : 1}
.param r_contact   = {metal_heat * (metal_corner > 0.5 ? 22    : metal_corner < -0.5 ? 8     : 17)}
.param r_via       = {metal_heat * (metal_corner > 0.5 ? 20    : metal_corner < -0.5 ? 5     : 9)}
.param r_topvia1   = {metal_heat * (metal_corner > 0.5 ? 4     : metal_corner < -0.5 ? 1     : 2.2)}
.param r_metal1    = {metal_heat * (metal_corner > 0.5 ? 0.135 : metal_corner < -0.5 ? 0.085 : 0.110)}
.param r_metal     = {metal_heat * (metal_corner > 0.5 ? 0.103 : metal_corner < -0.5 ? 0.073 : 0.088)}
.param r_topmetal1 = {metal_heat * (metal_corner > 0.5 ? 0.021 : metal_corner < -0.5 ? 0.015 : 0.018)}

* Cut counts of build/layout/clamp_n.gds as layout/count_cuts.py measures
* them. make check-cuts fails when one of them, or a count in the comments
* below, differs from the drawing.
.param clamp_n_drain_strips          = 220
.param clamp_n_drain_contacts        = 6380
.param clamp_n_drain_via1            = 5280
.param clamp_n_drain_via2            = 2420
.param clamp_n_drain_strap_via3      = 7110
.param clamp_n_drain_strap_via4      = 7110
.param clamp_n_drain_strap_topvia1   = 1335
.param clamp_n_vdd_bus_via3          = 2064
.param clamp_n_vdd_bus_via4          = 2064
.param clamp_n_vdd_bus_topvia1       = 648
.param clamp_n_source_strips         = 200
.param clamp_n_source_contacts       = 5800
.param clamp_n_source_via1           = 4800
.param clamp_n_source_via2           = 2200
.param clamp_n_source_strap_via3     = 9480
.param clamp_n_source_strap_via4     = 9480
.param clamp_n_source_strap_topvia1  = 2225
.param clamp_n_vss_bus_via3          = 2064
.param clamp_n_vss_bus_via4          = 2064
.param clamp_n_vss_bus_topvia1       = 648
.param clamp_n_gate_via1             = 40

* Metal3 to TopMetal1 in parallel (11.2 mOhm a square, nominal), Metal1 and
* Metal2 in parallel, and the Metal2 to Metal5 sheet against its nominal
.param r_stack     = {1 / (3 / r_metal + 1 / r_topmetal1)}
.param r_strip     = {1 / (1 / r_metal1 + 1 / r_metal)}
.param metal_scale = {r_metal / 0.088}

* NMOS clamp and its RC detector
Xtrigger_n  VDD  VSS  gate_n_drv  trigger_n

* gate feed, Metal2 10 um wide and about 500 um long, estimate
Rgate_n     gate_n_drv  gate_n  {5 * metal_scale}
Cgate_n     gate_n      VSS     50f

* clamp_n gate strap, feed to the farthest finger: Metal2 spine 24.4 um by
* 0.8 um (30.5 sq, 2.68 Ohm), row strap 35.8 um by 0.38 um (94.3 sq,
* 8.30 Ohm) and the end unit's 40 Via1 (0.23 Ohm), nominal 11.2 Ohm
Rstrap_n    gate_n      gate_n_cell  {(30.5 + 94.3) * r_metal + r_via / clamp_n_gate_via1}
Xclamp_n    vdd_n       vss_n        gate_n_cell  clamp_n

* PMOS clamp and its CR detector
Xtrigger_p  VDD  VSS  gate_p_drv  trigger_p

* gate feed, as for clamp_n
Rgate_p     gate_p_drv  gate_p  {5 * metal_scale}
Cgate_p     gate_p      VSS     50f
Xclamp_p    vdd_p       vss_p   gate_p  clamp_p

* clamp buses, Metal3 and Metal4 in parallel, 100 um wide, estimate
Rbus_vdd_n  VDD  vdd_bus_n  {0.05 * metal_scale}
Rbus_vss_n  VSS  vss_bus_n  {0.05 * metal_scale}
Rbus_vdd_p  VDD  vdd_bus_p  {0.05 * metal_scale}
Rbus_vss_p  VSS  vss_bus_p  {0.05 * metal_scale}

* clamp_n VDD port to drains, in mOhm: bus from its middle to the five rows
* (Metal3 to TopMetal1, 11.2 mOhm per square, 1.5 sq per row pitch) 6.8, its
* 2064 Via3, 2064 Via4 and 648 TopVia1 12.1, five drain straps (2.74 mOhm
* per um, drains spread over 73 um from 2.4 um) 14.7, their 7110 Via3, 7110
* Via4 and 1335 TopVia1 4.2, 2420 Via2 3.7, 220 strips (Metal1 and Metal2,
* 0.2 Ohm per um, fed over the upper half, 0.196 Ohm each) 0.9, 5280 Via1
* 1.7, 6380 contacts 2.7; nominal 46.8 mOhm
Rcell_vdd_n  vdd_bus_n  vdd_n
+ {0.61 * r_stack + r_via / clamp_n_vdd_bus_via3 + r_via / clamp_n_vdd_bus_via4
+  + r_topvia1 / clamp_n_vdd_bus_topvia1 + 1.32 * r_stack
+  + r_via / clamp_n_drain_strap_via3 + r_via / clamp_n_drain_strap_via4
+  + r_topvia1 / clamp_n_drain_strap_topvia1 + r_via / clamp_n_drain_via2
+  + 4.0 * r_strip / clamp_n_drain_strips + r_via / clamp_n_drain_via1
+  + r_contact / clamp_n_drain_contacts}

* clamp_n sources to VSS port, in mOhm: 5800 contacts 2.9, 4800 Via1 1.9,
* 200 strips 1.0, 2200 Via2 4.1, 9480 Via3, 9480 Via4 and 2225 TopVia1 of the
* straps 2.9, five source straps (2.00 mOhm per um, sources spread over 72 um
* from 3.2 um) 10.8, bus vias 12.1, bus 6.8; nominal 42.5 mOhm
Rcell_vss_n  vss_n      vss_bus_n
+ {r_contact / clamp_n_source_contacts + r_via / clamp_n_source_via1
+  + 4.08 * r_strip / clamp_n_source_strips + r_via / clamp_n_source_via2
+  + r_via / clamp_n_source_strap_via3 + r_via / clamp_n_source_strap_via4
+  + r_topvia1 / clamp_n_source_strap_topvia1 + 0.97 * r_stack
+  + r_via / clamp_n_vss_bus_via3 + r_via / clamp_n_vss_bus_via4
+  + r_topvia1 / clamp_n_vss_bus_topvia1 + 0.61 * r_stack}

* clamp_p is not drawn yet. Its estimate takes clamp_n's unit, straps and
* bus, with the 120 units in ten rows of twelve, so every cut count grows
* six times, each strap gathers from three times the length, and the bus
* serves twice as many rows (it and its vias scale with the rows). In mOhm,
* nominal: VDD port to sources, bus 13.6, bus vias 6.1, ten straps (219 um
* each) 20.6, their vias 0.7, Via2 0.6, strips, Via1 and contacts 0.9
* (42.5 in all); drains to VSS port, contacts, Via1, strips and Via2 1.6,
* strap vias 0.5, ten straps 15.3, bus vias 6.1, bus 13.6 (37.1 in all).
* At the 0.8 A or so that clamp_p carries at the HBM peak they add about
* 64 mV.
Rcell_vdd_p  vdd_bus_p  vdd_p
+ {1.22 * r_stack + r_via / (2 * clamp_n_vdd_bus_via3) + r_via / (2 * clamp_n_vdd_bus_via4)
+  + r_topvia1 / (2 * clamp_n_vdd_bus_topvia1) + 1.85 * r_stack
+  + r_via / (6 * clamp_n_drain_strap_via3) + r_via / (6 * clamp_n_drain_strap_via4)
+  + r_topvia1 / (6 * clamp_n_drain_strap_topvia1) + r_via / (6 * clamp_n_drain_via2)
+  + 4.0 * r_strip / (6 * clamp_n_drain_strips) + r_via / (6 * clamp_n_drain_via1)
+  + r_contact / (6 * clamp_n_drain_contacts)}
Rcell_vss_p  vss_p      vss_bus_p
+ {r_contact / (6 * clamp_n_source_contacts) + r_via / (6 * clamp_n_source_via1)
+  + 4.08 * r_strip / (6 * clamp_n_source_strips) + r_via / (6 * clamp_n_source_via2)
+  + r_via / (6 * clamp_n_source_strap_via3) + r_via / (6 * clamp_n_source_strap_via4)
+  + r_topvia1 / (6 * clamp_n_source_strap_topvia1) + 1.37 * r_stack
+  + r_via / (2 * clamp_n_vss_bus_via3) + r_via / (2 * clamp_n_vss_bus_via4)
+  + r_topvia1 / (2 * clamp_n_vss_bus_topvia1) + 1.22 * r_stack}

.ends rail_clamp
