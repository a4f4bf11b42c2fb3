# ==================================================================================================
# flow/orfs/post_cts.tcl -- port budgets, then the flow's timing repair
# ==================================================================================================
# Port budgets against the built tree (POST_CTS_TCL)
set ::clock_tree_built 1
source $::env(TIQ5_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
