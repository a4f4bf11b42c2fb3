# ==================================================================================================
# flow/orfs/post_cts.tcl -- port budgets, then the flow's timing repair
# ==================================================================================================
# Run as POST_CTS_TCL, so the budgets meet the built tree
set ::clock_tree_built 1
source $::env(TIQ5_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
