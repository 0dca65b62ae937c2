* ------------------------------------------------------------------------------
* esd_pad.spice   pad cell with its drawn path resistance
* ------------------------------------------------------------------------------

* Extraction of pad_devices is capacitance only, so the resistance of each
* drawn HBM path is kept here. Each value is cuts times the resistance per cut
* plus squares times the sheet resistance, counted on the layout of
* layout/pad_devices.tcl (sq is squares). A source strap is fed evenly along
* its finger, so the squares of each strap step are weighted by the mean
* square of the share of the strap current in that step (a third for a strap
* of one width).
.subckt esd_pad PAD VDD VSS

* Metal and via resistance at the corner, the kit's nominal, high-end and
* low-end values (metal_corner 0, 1 and -1), in Ohm a cut and Ohm a square
.param r_contact   = {metal_corner > 0.5 ? 22    : metal_corner < -0.5 ? 8     : 17}
.param r_via       = {metal_corner > 0.5 ? 20    : metal_corner < -0.5 ? 5     : 9}
.param r_topvia1   = {metal_corner > 0.5 ? 4     : metal_corner < -0.5 ? 1     : 2.2}
.param r_topvia2   = {metal_corner > 0.5 ? 2.2   : metal_corner < -0.5 ? 0.5   : 1.1}
.param r_metal1    = {metal_corner > 0.5 ? 0.135 : metal_corner < -0.5 ? 0.085 : 0.110}
.param r_metal     = {metal_corner > 0.5 ? 0.103 : metal_corner < -0.5 ? 0.073 : 0.088}
.param r_topmetal1 = {metal_corner > 0.5 ? 0.021 : metal_corner < -0.5 ? 0.015 : 0.018}
.param r_topmetal2 = {metal_corner > 0.5 ? 0.015 : metal_corner < -0.5 ? 0.007 : 0.011}

* Pad to drains, nominal 101 mOhm. One PAD port serves both devices, so this
* is the larger of the two paths, MN_PAD's (MP_PAD's is 99 mOhm, and 191
* against 194 mOhm at the high end). The plate runs under the pad's
* TopMetal2 to its TopVia2 band, so its squares are counted from the band.
*   contacts            783 cuts                  21.7 mOhm
*   Via1 to Via4        4 x 648 cuts              55.6
*   TopVia1             297 cuts                   7.4
*   TopMetal1 plate     0.21 sq                    3.8
*   TopVia2             90 cuts                   12.2
Rroute      PAD      pad_dev
+ {r_contact / 783 + 4 * r_via / 648 + r_topvia1 / 297 + 0.21 * r_topmetal1 + r_topvia2 / 90}

* The rail bus of each device is Metal3 and Metal4 over its 22.5 um, with
* Metal5, TopMetal1 and TopMetal2 over the 14 um that keep clear of the drain
* plate. It gathers the current evenly over the device and its side bands
* (half width w) and carries it to one cell edge (E from the middle), so its
* length is 2w/3 + (E - w): 42.1 um for VDD (w 33.6 um, E 53.3 um) and
* 40.1 um for VSS (w 39.6 um).
.param bus_conductance = {22.5 * 2 / r_metal + 14 * (1 / r_metal + 1 / r_topmetal1 + 1 / r_topmetal2)}

* VDD bus to MP_PAD sources and n-tap ring, nominal 63 mOhm. The three
* branches join in parallel (47 mOhm) and the bus adds its run to one cell
* edge. Ring bands are Metal2 to Metal4 in parallel, fed from both ends.
*   sources             899 contacts, 30 straps of 9.2 sq of Metal1      53 mOhm
*   ring, bus side      143 contacts                                    119
*   bar to bus          (sources || ring, bus side), 515 and 680 Via1    67
*   ring, pad side      143 contacts, 120 Via1, bands 2.2 + 1.4 sq      247
*   ring, both sides    33 contacts and 23 Via1, from both ends         453
*   bus to a cell edge  42.1 um                                          16
.param vdd_sources  = {r_contact / 899 + 9.2 * r_metal1 / 30}
.param vdd_ring_bus = {r_contact / 143}
.param vdd_bar      = {1 / (1 / vdd_sources + 1 / vdd_ring_bus) + r_via / 515 + r_via / 680}
.param vdd_ring_pad = {r_contact / 143 + r_via / 120 + (2.2 + 1.4) * r_metal / 3 / 2}
.param vdd_ring_end = {(r_contact / 33 + r_via / 23) / 2}
Rstrap_vdd  VDD      vdd_dev
+ {1 / (1 / vdd_bar + 1 / vdd_ring_pad + 1 / vdd_ring_end) + 42.1 / bus_conductance}

* VSS bus to MN_PAD sources and p-tap ring, as for VDD, nominal 49 mOhm
* (34 mOhm in parallel)
*   sources             1566 contacts, 27 straps of 3.4 sq of Metal1     25 mOhm
*   ring, bus side      183 contacts                                     93
*   bar to bus          (sources || ring, bus side), 655 and 820 Via1    44
*   ring, pad side      183 contacts, 153 Via1, bands 2.7 + 1.4 sq      212
*   ring, both sides    33 contacts and 24 Via1, from both ends         445
*   bus to a cell edge  40.1 um                                          15
.param vss_sources  = {r_contact / 1566 + 3.4 * r_metal1 / 27}
.param vss_ring_bus = {r_contact / 183}
.param vss_bar      = {1 / (1 / vss_sources + 1 / vss_ring_bus) + r_via / 655 + r_via / 820}
.param vss_ring_pad = {r_contact / 183 + r_via / 153 + (2.7 + 1.4) * r_metal / 3 / 2}
.param vss_ring_end = {(r_contact / 33 + r_via / 24) / 2}
Rstrap_vss  VSS      vss_dev
+ {1 / (1 / vss_bar + 1 / vss_ring_pad + 1 / vss_ring_end) + 40.1 / bus_conductance}

Xdevices    pad_dev  vdd_dev  vss_dev  pad_devices

.ends esd_pad
