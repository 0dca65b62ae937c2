* ------------------------------------------------------------------------------
* cdm_worst.inc   worst CDM figures of each level
* ------------------------------------------------------------------------------

* Each event left its peaks in variables (gate_p250, rail_m500 and so on). A
* level is printed only when both of its events left them.

* 250 V
if $?gate_p250 and $?gate_m250
  let gate_250 = max($gate_p250, $gate_m250)
  let rail_250 = max($rail_p250, $rail_m250)
  echo "gate_p250_v = $gate_p250"
  echo "gate_m250_v = $gate_m250"
  echo "gate_250_v = $&gate_250"
  echo "rail_250_v = $&rail_250"
end

* 500 V
if $?gate_p500 and $?gate_m500
  let gate_500    = max($gate_p500, $gate_m500)
  let rail_500    = max($rail_p500, $rail_m500)
  let current_500 = max($current_p500, $current_m500)
  echo "gate_p500_v = $gate_p500"
  echo "gate_m500_v = $gate_m500"
  echo "gate_500_v = $&gate_500"
  echo "rail_500_v = $&rail_500"
  echo "current_500_a = $&current_500"
end
