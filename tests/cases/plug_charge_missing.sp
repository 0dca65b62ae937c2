* esd_pad plug_charge_missing test case
* ------------------------------------------------------------------------------
* plug_charge_missing.sp   clamp current never computed
* ------------------------------------------------------------------------------

Vsupply  supply  0  pwl(0 0  1u 2.5  6u 2.5  8u 0  30u 0)

.control
set num_threads=1
tran 1n 30u 0 10n
let supply = v(supply)
.include benches/measure/plug_charge.inc
.endc

.end
