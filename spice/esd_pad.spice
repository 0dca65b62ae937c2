* ------------------------------------------------------------------------------
* esd_pad.spice   pad cell with its drawn path resistance
* ------------------------------------------------------------------------------

* Extraction of pad_devices is capacitance only, so the resistance of each
* drawn HBM path is kept here. Each value is cuts times the kit's resistance
* per cut plus squares times the typical sheet resistance, counted on the
* layout of layout/pad_devices.tcl (contact 17, Via1 to Via4 9, TopVia1 2.2,
* TopVia2 1.1 Ohm per cut; Metal1 110, Metal2 to Metal4 88, TopMetal1 18
* mOhm per square; sq is squares).
.subckt esd_pad PAD VDD VSS

* pad to drains. One PAD port serves both devices, so this is the larger of
* the two paths, MN_PAD's (MP_PAD's is 0.090 Ohm).
*   contacts            17 / 696                                      24.4 mOhm
*   Via1 to Via4        4 x 9 / 576                                   62.5
*   TopVia1             2.2 / 264                                      8.3
*   TopMetal1 plate     0.27 sq                                        4.9
*   TopVia2, pad side   1.1 / 84                                      13.1
Rroute      PAD    pad_dev  0.113

* VDD bus to MP_PAD sources and n-tap ring. The branches join in parallel
* (48 mOhm), and the bus adds its run to one cell edge. Ring bands are
* Metal2 to Metal4 in parallel, the bus Metal3 and Metal4.
*   sources             17 / 957 + 32 strips of 11.8 sq of Metal1       58 mOhm
*   ring, bus side      17 / 148                                       115
*   bar to bus          (sources || ring bus side) + 9/535 + 9/695      68
*   ring, pad side      17 / 148 + 9 / 124 + bands, 2.9 + 1.4 sq       251
*   ring, both sides    (17 / 33 + 9 / 24) / 2                         445
*   bus to a cell edge  1.37 sq                                         60
Rstrap_vdd  VDD    vdd_dev  0.108

* VSS bus to MN_PAD sources and p-tap ring, as for VDD (58 mOhm in parallel)
*   sources             17 / 725 + 24 strips of 11.9 sq of Metal1       78 mOhm
*   ring, bus side      17 / 118                                       144
*   bar to bus          (sources || ring bus side) + 9/430 + 9/590      87
*   ring, pad side      17 / 118 + 9 / 100 + bands, 2.5 + 1.4 sq       292
*   ring, both sides    (17 / 33 + 9 / 25) / 2                         438
*   bus to a cell edge  1.45 sq                                         64
Rstrap_vss  VSS    vss_dev  0.122

Xdevices    pad_dev  vdd_dev  vss_dev  pad_devices

.ends esd_pad
