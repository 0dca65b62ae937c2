* ------------------------------------------------------------------------------
* zap_worst.inc   worst pad and rail voltage over the zap modes
* ------------------------------------------------------------------------------

* Each mode leaves its peaks in variables (ps_pad, ps_rail and so on), because
* every reset starts a new plot. A mode that left none is not printed, and then
* neither is the worst of its group.

* modes
if $?ps_pad
  echo "ps_pad_v = $ps_pad"
end
if $?ns_pad
  echo "ns_pad_v = $ns_pad"
end
if $?pd_pad
  echo "pd_pad_v = $pd_pad"
end
if $?nd_pad
  echo "nd_pad_v = $nd_pad"
end
if $?supply_pad
  echo "supply_pad_v = $supply_pad"
end
if $?ps_rail
  echo "ps_rail_v = $ps_rail"
end
if $?nd_rail
  echo "nd_rail_v = $nd_rail"
end
if $?supply_rail
  echo "supply_rail_v = $supply_rail"
end

* worst
if $?ps_pad and $?ns_pad and $?pd_pad and $?nd_pad and $?supply_pad
  let pad_peak_v = max(max(max($ps_pad, $ns_pad), max($pd_pad, $nd_pad)), $supply_pad)
  echo "pad_peak_v = $&pad_peak_v"
end
if $?ps_rail and $?nd_rail and $?supply_rail
  let rail_peak_v = max(max($ps_rail, $nd_rail), $supply_rail)
  echo "rail_peak_v = $&rail_peak_v"
end
