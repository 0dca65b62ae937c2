* ------------------------------------------------------------------------------
* esd_pad.spice   pad cell with its drawn path resistance
* ------------------------------------------------------------------------------

* Extraction of pad_devices is capacitance only, so the resistance of each
* drawn HBM path is kept here. Each value is cuts times the kit's resistance
* per cut plus squares times the typical sheet resistance, counted on the
* layout of layout/pad_devices.tcl (contact 17, Via1 to Via4 9, TopVia1 2.2,
* TopVia2 1.1 Ohm per cut; Metal1 110, Metal2 to Metal5 88, TopMetal1 18
* mOhm per square; sq is squares). A source strap is fed evenly along its
* finger, so the squares of each strap step are weighted by the mean square
* of the share of the strap current in that step (a third for a strap of
* one width).
.subckt esd_pad PAD VDD VSS

* pad to drains. One PAD port serves both devices, so this is the larger of
* the two paths, MN_PAD's (MP_PAD's is 0.096 Ohm).
*   contacts            17 / 783                                      21.7 mOhm
*   Via1 to Via4        4 x 9 / 648                                   55.6
*   TopVia1             2.2 / 297                                      7.4
*   TopMetal1 plate     0.18 sq                                        3.2
*   TopVia2, pad side   1.1 / 84                                      13.1
Rroute      PAD    pad_dev  0.101

* VDD bus to MP_PAD sources and n-tap ring. The branches join in parallel
* (48 mOhm), and the bus adds its run to one cell edge. Ring bands are
* Metal2 to Metal4 in parallel, the bus Metal3 and Metal4.
*   sources             17 / 899 + 30 straps of 9.2 sq of Metal1        53 mOhm
*   ring, bus side      17 / 143                                       119
*   bar to bus          (sources || ring bus side) + 9/515 + 9/680      67
*   ring, pad side      17 / 143 + 9 / 120 + bands, 3.0 + 1.4 sq       258
*   ring, both sides    (17 / 33 + 9 / 23) / 2                         453
*   bus to a cell edge  1.37 sq                                         60
Rstrap_vdd  VDD    vdd_dev  0.108

* VSS bus to MN_PAD sources and p-tap ring, as for VDD (34 mOhm in parallel)
*   sources             17 / 1566 + 27 straps of 3.4 sq of Metal1       25 mOhm
*   ring, bus side      17 / 183                                        93
*   bar to bus          (sources || ring bus side) + 9/655 + 9/820      44
*   ring, pad side      17 / 183 + 9 / 153 + bands, 3.7 + 1.4 sq       226
*   ring, both sides    (17 / 33 + 9 / 24) / 2                         445
*   bus to a cell edge  1.28 sq                                         56
Rstrap_vss  VSS    vss_dev  0.091

Xdevices    pad_dev  vdd_dev  vss_dev  pad_devices

.ends esd_pad
