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
* low-end values (metal_corner 0, 1 and -1), in Ohm a cut and Ohm a square.
* metal_corner 2 raises the high-end values by 23%, about the rise of
* aluminium from 27 C to 85 C, for which the kit's files give no coefficient.
* No locked corner uses it.
.param metal_heat  = {metal_corner > 1.5 ? 1.23 : 1}
.param r_contact   = {metal_heat * (metal_corner > 0.5 ? 22    : metal_corner < -0.5 ? 8     : 17)}
.param r_via       = {metal_heat * (metal_corner > 0.5 ? 20    : metal_corner < -0.5 ? 5     : 9)}
.param r_topvia1   = {metal_heat * (metal_corner > 0.5 ? 4     : metal_corner < -0.5 ? 1     : 2.2)}
.param r_topvia2   = {metal_heat * (metal_corner > 0.5 ? 2.2   : metal_corner < -0.5 ? 0.5   : 1.1)}
.param r_metal1    = {metal_heat * (metal_corner > 0.5 ? 0.135 : metal_corner < -0.5 ? 0.085 : 0.110)}
.param r_metal     = {metal_heat * (metal_corner > 0.5 ? 0.103 : metal_corner < -0.5 ? 0.073 : 0.088)}
.param r_topmetal1 = {metal_heat * (metal_corner > 0.5 ? 0.021 : metal_corner < -0.5 ? 0.015 : 0.018)}
.param r_topmetal2 = {metal_heat * (metal_corner > 0.5 ? 0.015 : metal_corner < -0.5 ? 0.007 : 0.011)}

* Cut counts of build/layout/pad_devices.gds as layout/count_cuts.py measures
* them. make check-cuts fails when one of them, or a count in the comments
* below, differs from the drawing.
.param mp_drain_contacts      = 841
.param mp_drain_via1          = 696
.param mp_drain_via2          = 667
.param mp_drain_via3          = 667
.param mp_drain_via4          = 667
.param mp_drain_topvia1       = 319
.param mp_drain_topvia2       = 66
.param mp_source_contacts     = 870
.param mp_source_straps       = 28
.param mp_end_straps          = 2
.param mp_ring_bus_contacts   = 134
.param mp_ring_pad_contacts   = 134
.param mp_ring_pad_via1       = 113
.param mp_ring_side_contacts  = 33
.param mp_ring_side_via1      = 23
.param mp_bar_via1            = 485
.param mp_bar_via2            = 650
.param mn_drain_contacts      = 754
.param mn_drain_via1          = 624
.param mn_drain_via2          = 624
.param mn_drain_via3          = 624
.param mn_drain_via4          = 624
.param mn_drain_topvia1       = 286
.param mn_drain_topvia2       = 87
.param mn_source_contacts     = 1508
.param mn_source_straps       = 25
.param mn_end_straps          = 2
.param mn_ring_bus_contacts   = 183
.param mn_ring_pad_contacts   = 183
.param mn_ring_pad_via1       = 153
.param mn_ring_side_contacts  = 33
.param mn_ring_side_via1      = 24
.param mn_bar_via1            = 655
.param mn_bar_via2            = 820

* Drains of MN_PAD to the pad's TopMetal2, nominal 104 mOhm. Each plate
* runs under the pad's TopMetal2 to its TopVia2 band, so its squares are
* counted from the band.
*   754 contacts         22.5 mOhm
*   624 Via1             14.4
*   624 Via2             14.4
*   624 Via3             14.4
*   624 Via4             14.4
*   286 TopVia1           7.7
*   0.21 sq TopMetal1     3.8
*   87 TopVia2           12.6
.param route_mn = {r_contact / mn_drain_contacts + r_via / mn_drain_via1 + r_via / mn_drain_via2
+  + r_via / mn_drain_via3 + r_via / mn_drain_via4 + r_topvia1 / mn_drain_topvia1
+  + 0.21 * r_topmetal1 + r_topvia2 / mn_drain_topvia2}

* Drains of MP_PAD, as for MN_PAD with a plate 45.0 um wide against
* 58.8 um, nominal 102 mOhm
*   841 contacts         20.2 mOhm
*   696 Via1             12.9
*   667 Via2             13.5
*   667 Via3             13.5
*   667 Via4             13.5
*   319 TopVia1           6.9
*   0.27 sq TopMetal1     4.9
*   66 TopVia2           16.7
.param route_mp = {r_contact / mp_drain_contacts + r_via / mp_drain_via1 + r_via / mp_drain_via2
+  + r_via / mp_drain_via3 + r_via / mp_drain_via4 + r_topvia1 / mp_drain_topvia1
+  + 0.27 * r_topmetal1 + r_topvia2 / mp_drain_topvia2}

* Pad to drains, nominal 109 mOhm. One PAD port serves both devices, so the
* route takes the larger drain path, MN_PAD's at every corner (201 against
* 196 mOhm at the high end), and adds the pad's TopMetal2 (0.43 sq,
* 4.7 mOhm). The wire is bonded at the pad centre, 34.3 um from the first
* TopVia2 row across the pad's 80 um.
Rroute      PAD      pad_dev  {max(route_mn, route_mp) + 0.43 * r_topmetal2}

* The rail bus of each device is Metal3 and Metal4 over its 22.5 um, with
* Metal5, TopMetal1 and TopMetal2 over the 14 um that keep clear of the drain
* plate. It gathers the current evenly over the device and its side bands
* (half width w) and carries it to one cell edge (E from the middle), so its
* length is 2w/3 + (E - w): 42.1 um for VDD (w 33.6 um, E 53.3 um) and
* 40.1 um for VSS (w 39.6 um).
.param bus_conductance = {22.5 * 2 / r_metal + 14 * (1 / r_metal + 1 / r_topmetal1 + 1 / r_topmetal2)}

* VDD bus to MP_PAD sources and n-tap ring, nominal 65 mOhm. The three
* branches join in parallel (49 mOhm) and the bus adds its run to one cell
* edge. A source strap is 9.2 sq of Metal1, and the two end straps are half
* as wide, so they count as one strap together. Ring bands are Metal2 to
* Metal4 in parallel, fed from both ends.
*   sources             870 contacts, 28 straps and 2 end straps         54 mOhm
*   ring, bus side      134 contacts                                    127
*   bar to bus          (sources || ring, bus side), 485 Via1, 650 Via2  70
*   ring, pad side      134 contacts, 113 Via1, bands 2.2 + 1.4 sq      259
*   ring, both sides    33 contacts and 23 Via1, from both ends         453
*   bus to a cell edge  42.1 um                                          15
.param vdd_sources  = {r_contact / mp_source_contacts
+  + 9.2 * r_metal1 / (mp_source_straps + mp_end_straps / 2)}
.param vdd_ring_bus = {r_contact / mp_ring_bus_contacts}
.param vdd_bar      = {1 / (1 / vdd_sources + 1 / vdd_ring_bus) + r_via / mp_bar_via1
+  + r_via / mp_bar_via2}
.param vdd_ring_pad = {r_contact / mp_ring_pad_contacts + r_via / mp_ring_pad_via1
+  + (2.2 + 1.4) * r_metal / 3 / 2}
.param vdd_ring_end = {(r_contact / mp_ring_side_contacts + r_via / mp_ring_side_via1) / 2}
Rstrap_vdd  VDD      vdd_dev
+ {1 / (1 / vdd_bar + 1 / vdd_ring_pad + 1 / vdd_ring_end) + 42.1 / bus_conductance}

* VSS bus to MN_PAD sources and p-tap ring, as for VDD with source straps of
* 3.4 sq, nominal 49 mOhm (34 mOhm in parallel)
*   sources             1508 contacts, 25 straps and 2 end straps        26 mOhm
*   ring, bus side      183 contacts                                     93
*   bar to bus          (sources || ring, bus side), 655 Via1, 820 Via2  45
*   ring, pad side      183 contacts, 153 Via1, bands 2.7 + 1.4 sq      212
*   ring, both sides    33 contacts and 24 Via1, from both ends         445
*   bus to a cell edge  40.1 um                                          15
.param vss_sources  = {r_contact / mn_source_contacts
+  + 3.4 * r_metal1 / (mn_source_straps + mn_end_straps / 2)}
.param vss_ring_bus = {r_contact / mn_ring_bus_contacts}
.param vss_bar      = {1 / (1 / vss_sources + 1 / vss_ring_bus) + r_via / mn_bar_via1
+  + r_via / mn_bar_via2}
.param vss_ring_pad = {r_contact / mn_ring_pad_contacts + r_via / mn_ring_pad_via1
+  + (2.7 + 1.4) * r_metal / 3 / 2}
.param vss_ring_end = {(r_contact / mn_ring_side_contacts + r_via / mn_ring_side_via1) / 2}
Rstrap_vss  VSS      vss_dev
+ {1 / (1 / vss_bar + 1 / vss_ring_pad + 1 / vss_ring_end) + 40.1 / bus_conductance}

Xdevices    pad_dev  vdd_dev  vss_dev  pad_devices

.ends esd_pad
