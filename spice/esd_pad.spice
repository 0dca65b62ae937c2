* ------------------------------------------------------------------------------
* esd_pad.spice   pad cell with pad metal and routing loads
* ------------------------------------------------------------------------------

* Extraction is capacitance only. Once pad_devices is drawn, the capacitors
* below leave, and the resistors stay with values computed from the drawn
* metal, so that the HBM benches still see the path resistance.
.subckt esd_pad PAD VDD VSS

* bond pad metal, TopMetal2 and TopMetal1 only, capacitance budget
Cbondpad  PAD      VSS      60f

* pad to device route, TopMetal1 20 um wide and 100 um long (5 squares)
Rroute    PAD      pad_dev  0.1
Croute    pad_dev  VSS      40f

* rail straps inside the pad cell, Metal3 and Metal4 in parallel, estimate
Rstrap_vdd  VDD    vdd_dev  0.05
Rstrap_vss  VSS    vss_dev  0.05

Xdevices  pad_dev  vdd_dev  vss_dev  pad_devices

.ends esd_pad
