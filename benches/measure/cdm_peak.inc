* ------------------------------------------------------------------------------
* cdm_peak.inc   gate, rail and current peaks of one CDM event
* ------------------------------------------------------------------------------

* The deck gives the pad cell nodes as pad_v, vdd_v and vss_v, the pin current
* as pin_a, and names the event (p250, m500 and so on) in event. The protected
* gate sits on the pad, so it sees pad to VSS and VDD to pad, either sign.
let gate_vss = abs(pad_v - vss_v)
let vdd_gate = abs(vdd_v - pad_v)
let rail     = abs(vdd_v - vss_v)
let current  = abs(pin_a)
let gate_peak    = max(vecmax(gate_vss), vecmax(vdd_gate))
let rail_peak    = vecmax(rail)
let current_peak = vecmax(current)
set gate_{$event}    = "$&gate_peak"
set rail_{$event}    = "$&rail_peak"
set current_{$event} = "$&current_peak"
