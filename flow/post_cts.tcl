# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair once the clock tree is built
# ----------------------------------------------------------------------------

# SDC_FILE is unset in this stage, so the flow passes the path as GUMLOCK_SDC
set ::clock_tree_built 1
source $::env(GUMLOCK_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
