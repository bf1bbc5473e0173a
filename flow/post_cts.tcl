# ==========================================================================
# post_cts.tcl    Port budgets from the built tree, then repair
# ==========================================================================

set ::clock_tree_built 1
source $::env(LABSWEET_SDC_FILE)

# set_load after an estimate is timed wrongly until the next one
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
