* esd_pad plug_charge_known test case
* ------------------------------------------------------------------------------
* plug_charge_known.sp   2.5 A hot plug with a dip and a late bump
* ------------------------------------------------------------------------------

* supply: -4 A at 5 ns, 2.5 A from 1 us to 6 us, 0 at 8 us, a 0.5 A bump at
* 10.5 us, so 0.25 A is crossed at 109 ns rising and at 10.75 us last falling
Vsupply  supply  0  pwl(0 0  5n -4  10n 0  1u 2.5  6u 2.5  8u 0  10u 0  10.5u 0.5  11u 0  30u 0)

* clamps: 2 A from 1 us to 6 us, 13 uC in all
Vclamp   clamp   0  pwl(0 0  1u 2  6u 2  8u 0  30u 0)

.control
set num_threads=1
tran 1n 30u 0 10n
let supply = v(supply)
let clamp = v(clamp)
.include benches/measure/plug_charge.inc
.endc

.end
