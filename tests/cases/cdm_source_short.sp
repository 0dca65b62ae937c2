* esd_pad cdm_source_short test case
* ------------------------------------------------------------------------------
* cdm_source_short.sp   CDM tester current into a short
* ------------------------------------------------------------------------------

.include benches/cdm_fixture.inc

* The die is a short between its two rails, charged with the pin to 500 V.
Xplate  die    die  plate  cdm_plate
Xpin    pin_b  die  plate  pin
Xhead   pin_b  plate  cdm_head

.control
set num_threads=1
tran 1p 3n 0 2p
let ipin = v(xhead.sense) - v(plate)

* first peak, 10-90% rise and width at half height
meas tran peak_a max ipin
let low  = 0.1*peak_a
let high = 0.9*peak_a
let half = 0.5*peak_a
meas tran rise_low  when ipin=low  rise=1
meas tran rise_high when ipin=high rise=1
meas tran half_up   when ipin=half rise=1
meas tran half_down when ipin=half fall=1
let rise_ps  = (rise_high - rise_low)*1e12
let width_ns = (half_down - half_up)*1e9
echo "rise_ps = $&rise_ps"
echo "width_ns = $&width_ns"
.endc

.end
