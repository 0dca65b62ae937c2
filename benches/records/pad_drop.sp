* esd_pad pad_drop record
* ------------------------------------------------------------------------------
* pad_drop.sp   pad device drop at the HBM peak current
* ------------------------------------------------------------------------------

* MP_PAD conducts the PS current from PAD to VDD, MN_PAD the ND current from
* VSS to PAD. Each pad cell is driven alone, with its other rail left on 1 GOhm.
Xps      pad_ps  0       vss_ps  pad_devices
Rps_vss  vss_ps  0       1G
Ips      0       pad_ps  0

Xnd      pad_nd  vdd_nd  0       pad_devices
Rnd_vdd  vdd_nd  0       1G
Ind      pad_nd  0       0

.control
set num_threads=1

* 1.33 A is 2 kV over 1.5 kOhm
dc ips 0 1.33 10m
let last = length(v(pad_ps)) - 1
let mp_pad_v = v(pad_ps)[last]
echo "mp_pad_v = $&mp_pad_v"
dc ind 0 1.33 10m
let last = length(v(pad_nd)) - 1
let mn_pad_v = -v(pad_nd)[last]
echo "mn_pad_v = $&mn_pad_v"
.endc

.end
