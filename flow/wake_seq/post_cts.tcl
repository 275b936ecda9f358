# ---- post_cts.tcl : wake_seq timing repair after the tree ----

# Port budgets from the built tree
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
