* esd_pad plug_charge_refired test case
* ------------------------------------------------------------------------------
* plug_charge_refired.sp   clamps fall quiet at 8 us and fire again
* ------------------------------------------------------------------------------

Vsupply  supply  0  pwl(0 0  1u 2.5  6u 2.5  8u 0  10u 1  30u 1)
Vclamp   clamp   0  pwl(0 0  1u 2  6u 2  8u 0  10u 0.5  30u 0.5)

.control
set num_threads=1
tran 1n 30u 0 10n
let supply = v(supply)
let clamp = v(clamp)
.include benches/measure/plug_charge.inc
.endc

.end
