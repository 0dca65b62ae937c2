* ------------------------------------------------------------------------------
* rail_clamp.spice   RC-triggered NMOS and PMOS rail clamps
* ------------------------------------------------------------------------------

* Extraction is capacitance only. Once clamp_n is drawn, its bus and gate
* resistors stay with values computed from the drawn metal.
.subckt rail_clamp VDD VSS

* NMOS clamp and its RC detector
Xtrigger_n  VDD  VSS  gate_n_drv  trigger_n

* gate feed, Metal2 10 um wide and about 500 um long
Rgate_n     gate_n_drv  gate_n  5
Cgate_n     gate_n      VSS     50f
Xclamp_n    vdd_bus_n  vss_bus_n  gate_n  clamp_n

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

.ends rail_clamp
