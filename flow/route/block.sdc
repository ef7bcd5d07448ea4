# ------------------------------------------------------------------
# block.sdc: clock and port timing of the routed block
# ------------------------------------------------------------------

set period 10.0

create_clock -name clk -period $period [get_ports clk]

# Island inputs and the sleep request arrive from registers on clk
set_input_delay  [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
