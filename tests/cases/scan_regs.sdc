# Constraints of scan_regs.v. Times in ns, capacitance in pF (the libraries' units).
# The clock is propagated, so the clock gate's CLK -> GCLK delay is part of every gated path.
create_clock -name clk -period 4.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.05 [all_inputs]
set_input_delay 0.5 -clock clk [get_ports {rst_n set_n se si en d0 d1 sel}]
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
