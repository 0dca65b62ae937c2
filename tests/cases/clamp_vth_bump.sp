* esd_pad clamp_vth_bump test case
* ------------------------------------------------------------------------------
* clamp_vth_bump.sp   NMOS current crossing its level three times
* ------------------------------------------------------------------------------

* sweep and drain bias as in vth_fixture.inc
Vsweep  vth_g   0       0
Vds_n   vth_nd  0       0.1
Vds_p   vth_g   vth_pd  0.1

* array currents, levels of 100 uA (n) and 200 uA (p)
* rises through 100 uA at 0.4 V, falls at 1.1 V, rises again at 1.8 V
Bn      vth_nd  0       i = pwl(v(vth_g), 0, 0, 0.8, 200u, 1.0, 200u, 1.2, 0, 1.6, 0, 2.0, 200u)
Bp      vth_g   vth_pd  i = 250u * v(vth_g)
.csparam vth_top = 2
.csparam wl_n = 1000
.csparam wl_p = 2000

.control
set num_threads=1
.include benches/measure/clamp_vth.inc
echo "vth_n_set = $?vth_n"
echo "vth_p_set = $?vth_p"
if $?vth_n
  echo "vth_n_var = $vth_n"
end
if $?vth_p
  echo "vth_p_var = $vth_p"
end
.endc

.end
