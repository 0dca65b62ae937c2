* esd_pad zap_worst_missing test case
* ------------------------------------------------------------------------------
* zap_worst_missing.sp   ND pad peak missing
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* peaks of each mode
set ps_pad       = 12
set ns_pad       = 8
set pd_pad       = 9
unset nd_pad
set supply_pad   = 0.5
set ps_rail      = 2.3
set nd_rail      = 2.1
set supply_rail  = 2.0

.include benches/measure/zap_worst.inc
.endc

.end
