# constraint.sdc -- one clock for every Mezadd block; all registers capture on its rising edge.
# 10 ns: add8's domino evaluates in the low half (its CLK is the inverted clock), so its path
# (clk fall -> inverter -> domino -> 7 carries -> rising capture edge) has 5 ns; it needed
# ~3.8 ns at the slow corner (measured), so 5 ns (2.5 ns half period) failed there.
current_design $::env(DESIGN_NAME)
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
