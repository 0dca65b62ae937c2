* esd_pad zap_worst_ns test case
* ------------------------------------------------------------------------------
* zap_worst_ns.sp   NS pad and ND rail the worst
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* peaks of each mode
set ps_pad       = 8
set ns_pad       = 12.5
set pd_pad       = 9
set nd_pad       = 11
set supply_pad   = 0.5
set ps_rail      = 2.0
set nd_rail      = 2.4
set supply_rail  = 2.1

.include benches/measure/zap_worst.inc
.endc

.end
