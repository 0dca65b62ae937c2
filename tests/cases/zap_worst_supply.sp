* esd_pad zap_worst_supply test case
* ------------------------------------------------------------------------------
* zap_worst_supply.sp   VDD-to-VSS pad and ND rail the worst
* ------------------------------------------------------------------------------

Rdummy  node  0  1

.control
set num_threads=1
op

* peaks of each mode
set ps_pad       = 8
set ns_pad       = 9
set pd_pad       = 10
set nd_pad       = 11
set supply_pad   = 14
set ps_rail      = 2.0
set nd_rail      = 2.05
set supply_rail  = 1.9

.include benches/measure/zap_worst.inc
.endc

.end
