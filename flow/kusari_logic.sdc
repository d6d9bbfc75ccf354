# ----------------------------------------------------------------------------
# kusari_logic.sdc   Constraints of the logic in the OpenROAD flow
# ----------------------------------------------------------------------------

# ---- clocks ----------------------------------------------------------------

create_clock -name clk     -period 10.0 [get_ports clk]
create_clock -name div_clk -period 10.0 [get_ports div_clk]

# div_clk enters only through the Gray counter and its two-flop synchroniser.
set_clock_groups -asynchronous -group {clk} -group {div_clk}

# The flow reads this file again once the tree is built, with clock_tree_built set.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- inputs ----------------------------------------------------------------

# saff outputs, clocked by CKREF ahead of the tree. The saff bench reads 0.459 ns from CKREF
# to q at ss_125C_1v71 with 20 mV at the input (saff_resolve_ns) and 0.096 ns for the fastest
# flop edge at ff_n40C_1v89. A sample that lands nearer the threshold resolves later, so the
# maximum is the 4.0 ns within which the flop is held to resolve at ss; the capture on the
# falling edge is timed against it.
set_input_delay -clock clk -max 4.0  [get_ports tdc_q*]
set_input_delay -clock clk -min 0.09 [get_ports tdc_q*]

# ---- derate ----------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95
