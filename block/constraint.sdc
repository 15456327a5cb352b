# constraint.sdc -- one clock for every Mezadd block; all registers capture on its falling edge.
current_design $::env(DESIGN_NAME)
set clk_period 5.0
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk -clock_fall [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk -clock_fall [all_outputs]
