# ----------------------------------------------------------------------------
# parasitics.tcl   Extraction of the routed logic and its coverage
# ----------------------------------------------------------------------------

# RC of every routed net, through a SPEF file into STA
proc extract_parasitics_to {rules spef} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $spef
    read_spef $spef
}

# Drivers left without parasitics that drive a load. The tree's dummy loads, unused inputs and
# spare tie outputs drive nothing and are not counted. A name that cannot be found counts.
proc unannotated_loads {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set text [sta::redirect_string_end]
    puts $text
    set count 0
    set partial 0
    foreach line [split $text "\n"] {
        if {[regexp {^Found \d+ partially} $line]} { set partial 1; continue }
        if {[regexp {^Found } $line]} { continue }
        set name [string trim $line]
        if {$name eq ""} { continue }
        if {$partial} { incr count; continue }
        # a port's net carries the port's name
        set pin [get_pins -quiet $name]
        if {[llength $pin]} {
            set net [get_nets -quiet -of_objects $pin]
        } elseif {[llength [get_ports -quiet $name]]} {
            set net [get_nets -quiet $name]
        } else {
            incr count
            continue
        }
        if {![llength $net]} { continue }
        set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
        set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
        if {[llength $loads] + [llength $outputs] > 0} { incr count }
    }
    return $count
}
