# constraint.sdc -- one clock for every Mezadd block; all registers capture on its falling edge.
# 10 ns: the domino evaluates in the high half, so its path (clk rise -> domino -> 7 mirror
# carries -> falling capture edge) has 5 ns; it needed ~3.8 ns at the slow corner (measured), so
# 5 ns (2.5 ns half period) failed there.
current_design $::env(DESIGN_NAME)
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk -clock_fall [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk -clock_fall [all_outputs]
