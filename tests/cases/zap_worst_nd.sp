* esd_pad zap_worst_nd test case
* ------------------------------------------------------------------------------
* zap_worst_nd.sp   ND pad and PS rail the worst
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* peaks of each mode
set ps_pad       = 8
set ns_pad       = 9
set pd_pad       = 10
set nd_pad       = 11.5
set supply_pad   = 0.5
set ps_rail      = 2.2
set nd_rail      = 1.9
set supply_rail  = 2.0

.include benches/measure/zap_worst.inc
.endc

.end
