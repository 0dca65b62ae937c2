* esd_pad hbm_source_short test case
* ------------------------------------------------------------------------------
* hbm_source_short.sp   HBM tester current into a short
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

Xzap    out  0  hbm  vzap=2000
Rshort  out  0  1m

.control
set num_threads=1
tran 0.1n 1u 0 0.1n uic
let izap = i(l.xzap.lhbm)

* peak, 10-90% rise, and decay to 1/e of the peak from the start
meas tran peak_a max izap
let low  = 0.1*peak_a
let high = 0.9*peak_a
let tail = peak_a/exp(1)
meas tran rise_low  when izap=low  rise=1
meas tran rise_high when izap=high rise=1
meas tran decay_s   when izap=tail fall=1
let rise_ns = (rise_high - rise_low)*1e9
echo "rise_ns = $&rise_ns"
.endc

.end
