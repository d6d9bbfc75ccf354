# ----------------------------------------------------------------------------
# corner.tcl   Slack of the routed logic at one library corner
# ----------------------------------------------------------------------------

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)

# The constraints are read as after the clock tree: clocks propagated.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# ---- parasitics ------------------------------------------------------------

source [file join [file dirname [info script]] parasitics.tcl]
extract_parasitics_to $::env(RC_RULES) $::env(CORNER_SPEF)
puts "FIGURE unannotated_loads [unannotated_loads]"

# ---- slack -----------------------------------------------------------------

check_setup -verbose
puts [format "FIGURE setup_slack_ns %.4f" [worst_slack -max]]
puts [format "FIGURE hold_slack_ns %.4f" [worst_slack -min]]
report_checks -path_delay max -group_path_count 4 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 4 -digits 3 -fields {slew cap fanout}
