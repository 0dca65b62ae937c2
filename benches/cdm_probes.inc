* ------------------------------------------------------------------------------
* cdm_probes.inc   die nodes read by cdm_peak.inc
* ------------------------------------------------------------------------------

let pad_v = v(pad_die)
let vdd_v = v(xdie.vdd_pad)
let vss_v = v(xdie.vss_pad)
let pin_a = v(xhead.sense) - v(plate)
