* esd_pad clamp_vth_no_crossing test case
* ------------------------------------------------------------------------------
* clamp_vth_no_crossing.sp   NMOS current held below its level
* ------------------------------------------------------------------------------

* sweep and drain bias as in vth_fixture.inc
Vsweep  vth_g   0       0
Vds_n   vth_nd  0       0.1
Vds_p   vth_g   vth_pd  0.1

* array currents, levels of 100 uA (n) and 200 uA (p)
Bn      vth_nd  0       i = min(50u, 200u * v(vth_g))
Bp      vth_g   vth_pd  i = 250u * v(vth_g)
.csparam vth_top = 2
.csparam wl_n = 1000
.csparam wl_p = 2000

.control
set num_threads=1

* a threshold left from an earlier sweep must not survive
set vth_n = 0.55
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
