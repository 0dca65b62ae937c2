* esd_pad supply_ramp record
* ------------------------------------------------------------------------------
* supply_ramp.sp   supply current against ramp time, and a hot plug
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* The ramps are driven as in ramp.sp, with 1 mOhm of source resistance. The
* hot plug sets ramp to 10 ns and r_source to 0.1 Ohm.
.param ramp      = 100u
.param r_source  = 1m

* die in its package
Xdie   pad_die  vdd_die  vss_die  die
Xppad  pad_b    pad_die  0        pin
Xpvdd  vdd_b    vdd_die  0        pin
Xpvss  0        vss_die  0        pin

* board
Rpad     pad_b   0      1k
Vsupply  supply  0      pwl(0 0 {ramp} {vdd})
Rsource  supply  vdd_b  {r_source}

.control
set num_threads=1
save i(vsupply) v(vdd_die) v(xdie.xrail.vdd_bus_n) v(xdie.xrail.vdd_bus_p)

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------

* Each run ends 20 us after its ramp, over three detector time constants at
* slow_cold. The step is capped at 0.5 us as in ramp.sp, or at a twentieth of
* a faster ramp.
* The clamp current is the current into the VDD ports of clamp_n and clamp_p,
* read as the drop across their bus resistors. It holds the displacement
* current of their own junctions and wiring as well as the drain current.
foreach ramp_us 2 5 10 15 20 25 30 50 100
  let ramp_s = $ramp_us*1e-6
  alterparam ramp = $&ramp_s
  reset
  let stop_s = ramp_s + 20u
  let step_s = 0.5u
  if ramp_s/20 lt step_s
    let step_s = ramp_s/20
  end
  tran 20n $&stop_s 0 $&step_s uic

  let r_bus_n = @r.xdie.xrail.rbus_vdd_n[resistance]
  let r_bus_p = @r.xdie.xrail.rbus_vdd_p[resistance]
  let supply = -i(vsupply)
  let clamp_n = (v(vdd_die) - v(xdie.xrail.vdd_bus_n))/r_bus_n
  let clamp_p = (v(vdd_die) - v(xdie.xrail.vdd_bus_p))/r_bus_p
  let clamp = clamp_n + clamp_p
.include benches/measure/ramp_peak.inc
  destroy all
end

* fastest ramp
.include benches/measure/ramp_fastest.inc

* ------------------------------------------------------------------------------
* Hot plug
* ------------------------------------------------------------------------------

* 0 V to vdd in 10 ns through 0.1 Ohm and the package, step capped as in the
* hot plug of zap.sp
alterparam ramp = 10n
alterparam r_source = 0.1
reset
tran 1n 30u 0 100n uic
let r_bus_n = @r.xdie.xrail.rbus_vdd_n[resistance]
let r_bus_p = @r.xdie.xrail.rbus_vdd_p[resistance]
let supply = -i(vsupply)
let clamp_n = (v(vdd_die) - v(xdie.xrail.vdd_bus_n))/r_bus_n
let clamp_p = (v(vdd_die) - v(xdie.xrail.vdd_bus_p))/r_bus_p
let clamp = clamp_n + clamp_p
.include benches/measure/plug_charge.inc
.endc

.end
