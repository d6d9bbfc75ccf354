# ----------------------------------------------------------------------------
# power.tcl   Power of the routed logic at typical, locked activity
# ----------------------------------------------------------------------------

read_liberty $::env(TYPICAL_LIBERTY)
read_db $::env(ROUTED_ODB)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

source [file join [file dirname [info script]] parasitics.tcl]
extract_parasitics_to $::env(RC_RULES) $::env(POWER_SPEF)
puts "FIGURE unannotated_loads [unannotated_loads]"

# ---- activity --------------------------------------------------------------

read_vcd -scope $::env(VCD_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation
report_power -digits 5
