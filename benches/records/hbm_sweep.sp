* esd_pad hbm_sweep record
* ------------------------------------------------------------------------------
* hbm_sweep.sp   highest PS and ND zap level holding 7 V
* ------------------------------------------------------------------------------

.include benches/hbm_fixture.inc

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

.param vzap   = 250
.param r_vdd  = 1G
.param r_vss  = 1m

Xdie      pad_die  vdd_die  vss_die  die
Xpin_pad  pad_b    pad_die  0        pin
Xpin_vdd  vdd_b    vdd_die  0        pin
Xpin_vss  vss_b    vss_die  0        pin
Rpad      pad_b    0        1G
Rvdd      vdd_b    0        {r_vdd}
Rvss      vss_b    0        {r_vss}
Xzap      pad_b    0        hbm  vzap={vzap}

.control
set num_threads=1
save v(pad_die) v(xdie.vdd_pad) v(xdie.vss_pad)

* A positive sign is the PS zap (pad against VSS), a negative one the ND zap
* (VDD against pad). The peak is taken on die at the pad cell.
foreach sign 1 -1
  if $sign gt 0
    set mode = ps
    alterparam r_vdd = 1G
    alterparam r_vss = 1m
  else
    set mode = nd
    alterparam r_vdd = 1m
    alterparam r_vss = 1G
  end

* coarse sweep, 250 V steps up to 2 kV
  set level = 250
  set pass = 0
  set fail = 0
  while $level le 2000
    let zap = $sign*$level
    alterparam vzap = $&zap
    reset
    tran 1n 150n 0 1n uic
    if $sign gt 0
      let peak = vecmax(v(pad_die) - v(xdie.vss_pad))
    else
      let peak = vecmax(v(xdie.vdd_pad) - v(pad_die))
    end
    echo "{$mode}_peak_at_{$level}_v = $&peak"
    if peak le 7
      set pass = $level
    else
      if $fail eq 0
        set fail = $level
      end
    end
    destroy all
    let next = $level + 250
    set level = "$&next"
  end

* bisection between the highest pass and the lowest fail, to 10 V
* The peak rises with the zap level, so the first fail bounds the search.
  if $fail gt 0
    let gap = $fail - $pass
    set gap = "$&gap"
    while $gap gt 10
      let middle = floor(($pass + $fail)/2)
      set level = "$&middle"
      let zap = $sign*$level
      alterparam vzap = $&zap
      reset
      tran 1n 150n 0 1n uic
      if $sign gt 0
        let peak = vecmax(v(pad_die) - v(xdie.vss_pad))
      else
        let peak = vecmax(v(xdie.vdd_pad) - v(pad_die))
      end
      echo "{$mode}_peak_at_{$level}_v = $&peak"
      if peak le 7
        set pass = $level
      else
        set fail = $level
      end
      destroy all
      let gap = $fail - $pass
      set gap = "$&gap"
    end
  end
  echo "{$mode}_max_hbm_v = $pass"
end
.endc

.end
