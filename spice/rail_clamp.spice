* ------------------------------------------------------------------------------
* rail_clamp.spice   RC-triggered NMOS and PMOS rail clamps
* ------------------------------------------------------------------------------

* Extraction is capacitance only, so the metal resistance of the drawn clamp_n
* is kept here. Each value is cuts times resistance per cut (contact 17, Via1
* to Via4 9, TopVia1 2.2 Ohm) plus squares times sheet resistance (Metal1 110,
* Metal2 to Metal5 88, TopMetal1 18 mOhm per square). Every cut is counted at
* the full current, which bounds the via share from above.
.subckt rail_clamp VDD VSS

* NMOS clamp and its RC detector
Xtrigger_n  VDD  VSS  gate_n_drv  trigger_n

* gate feed, Metal2 10 um wide and about 500 um long
Rgate_n     gate_n_drv  gate_n  5
Cgate_n     gate_n      VSS     50f

* clamp_n gate strap, feed to the farthest finger: Metal2 spine 24.4 um by
* 0.8 um (30.5 sq, 2.68 Ohm), row strap 35.8 um by 0.38 um (94.3 sq,
* 8.30 Ohm) and the end unit's 40 Via1 (0.23 Ohm)
Rstrap_n    gate_n      gate_n_cell  11.2
Xclamp_n    vdd_n       vss_n        gate_n_cell  clamp_n

* PMOS clamp and its CR detector
Xtrigger_p  VDD  VSS  gate_p_drv  trigger_p

* gate feed, as for clamp_n
Rgate_p     gate_p_drv  gate_p  5
Cgate_p     gate_p      VSS     50f
Xclamp_p    vdd_bus_p  vss_bus_p  gate_p  clamp_p

* clamp buses, Metal3 and Metal4 in parallel, 100 um wide, estimate
Rbus_vdd_n  VDD  vdd_bus_n  0.05
Rbus_vss_n  VSS  vss_bus_n  0.05
Rbus_vdd_p  VDD  vdd_bus_p  0.05
Rbus_vss_p  VSS  vss_bus_p  0.05

* clamp_n VDD port to drains, in mOhm: bus from its middle to the five rows
* (Metal3 to TopMetal1, 11.2 mOhm per square, 1.5 sq per row pitch) 6.8, its
* 2064 Via3, 2064 Via4 and 648 TopVia1 12.1, five drain straps (2.74 mOhm
* per um, drains spread over 73 um from 2.4 um) 14.7, their 7110 Via3, 7110
* Via4 and 1335 TopVia1 4.2, 2420 Via2 3.7, 220 strips (Metal1 and Metal2,
* 0.2 Ohm per um, fed over the upper half, 0.196 Ohm each) 0.9, 5280 Via1
* 1.7, 6380 contacts 2.7
Rcell_vdd_n  vdd_bus_n  vdd_n      0.0468

* clamp_n sources to VSS port, in mOhm: 5800 contacts 2.9, 4800 Via1 1.9,
* 200 strips 1.0, 2200 Via2 4.1, 9480 Via3, 9480 Via4 and 2225 TopVia1 of the
* straps 2.9, five source straps (2.00 mOhm per um, sources spread over 72 um
* from 3.2 um) 10.8, bus vias 12.1, bus 6.8
Rcell_vss_n  vss_n      vss_bus_n  0.0425

.ends rail_clamp
