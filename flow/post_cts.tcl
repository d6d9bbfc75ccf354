# ----------------------------------------------------------------------------
# post_cts.tcl   Timing repair against the built clock tree
# ----------------------------------------------------------------------------

# SDC_FILE is unset by the clock tree stage, so the constraints come from LOGIC_SDC.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
