# ----------------------------------------------------------------------------
# physical.tcl   Antennas, cells and area of the routed logic
# ----------------------------------------------------------------------------

read_db $::env(ROUTED_ODB)

# ---- antennas --------------------------------------------------------------

set antenna_nets [check_antennas -report_file $::env(ANTENNA_REPORT)]
puts "FIGURE antenna_violations $antenna_nets"

# ---- cells and area --------------------------------------------------------

# Fillers, well taps and antenna diodes are left out of the cell count. Only fillers are left out
# of the utilisation, because taps and diodes are placed like logic cells.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set diodes 0
set used 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set type [$master getType]
    if {$type eq "CORE_SPACER"} { continue }
    set used [expr {$used + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    switch $type {
        CORE_WELLTAP     {}
        CORE_ANTENNACELL { incr diodes }
        default          { incr cells }
    }
}
set core [$block getCoreArea]
set core_width [expr {double([$core dx]) / $dbu}]
set core_height [expr {double([$core dy]) / $dbu}]
set core_area [expr {$core_width * $core_height}]
puts "FIGURE cell_count $cells"
puts "FIGURE antenna_diodes $diodes"
puts [format "FIGURE core_width_um %.2f" $core_width]
puts [format "FIGURE core_height_um %.2f" $core_height]
puts [format "FIGURE core_area_um2 %.0f" $core_area]
puts [format "FIGURE utilisation_pct %.1f" [expr {100.0 * $used / $core_area}]]

# ---- netlist for the activity run ------------------------------------------

set physical {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} {
            lappend physical [$master getName]
        }
    }
}
write_verilog -remove_cells $physical $::env(ROUTED_NETLIST)
