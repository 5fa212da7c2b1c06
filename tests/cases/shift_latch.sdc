# Constraints of the mapped shift_latch netlist (ns, pF).
create_clock -name clk -period 4.0 [get_ports clk]
set_input_transition 0.05 [all_inputs]
set_input_delay 0.5 -clock clk [get_ports {rst_n se si d[*]}]
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
