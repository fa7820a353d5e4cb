# Post-CTS hook of the stock flow (POST_CTS_TCL in flow/config.mk). The SDC's
# port budgets count from the mean clock arrival of the built tree
# (/opt/signoff/sdc.tcl's at_mean_arrival), which exists only now: mark the tree
# built, read the SDC again, then repair timing and legalise, which the flow's
# own post-CTS repair (skipped, SKIP_CTS_REPAIR_TIMING = 1) would have done.
set ::clock_tree_built 1
source $::env(ADSTEER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
