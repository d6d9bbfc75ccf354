# ----------------------------------------------------------------------------
# kusari_logic.sdc   Timing constraints of the logic, ideal wires
# ----------------------------------------------------------------------------

# ---- clocks ----------------------------------------------------------------

create_clock -name clk     -period 10.0 [get_ports clk]
create_clock -name div_clk -period 10.0 [get_ports div_clk]

# div_clk enters only through the Gray counter and its two-flop synchroniser.
set_clock_groups -asynchronous -group {clk} -group {div_clk}

# ---- inputs ----------------------------------------------------------------

# saff outputs: resolved within 4.0 ns at ss, fastest clock-to-output 0.1 ns
set_input_delay -clock clk -max 4.0 [get_ports tdc_q*]
set_input_delay -clock clk -min 0.1 [get_ports tdc_q*]

# ---- derate ----------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95
