# sar: after the stock flow's clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1). The output
# budgets in flow/constraint.sdc count from the built tree's mean clock arrival, so the SDC is read again
# now that the tree exists, and timing is repaired (hold to HOLD_SLACK_MARGIN at both corners) against it.
set ::clock_tree_built 1
source $::env(SUWAVE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
