# Constraints of scan_regs.v at the sleep domain's near-threshold point, tt 0.55 V -40 C: the
# commands of scan_regs.sdc, with the times scaled by delays measured at this point. Times in ns,
# capacitance in pF (the libraries' units). The clock is propagated, so the clock gate's
# CLK -> GCLK delay is part of every gated path.
#
# Measured (zetherm characterize, tt, --vdd 0.55 --temp=-40 and --vdd 1.2 --temp 25), the middle
# entry of each 7x7 table (4th slew, 4th load = 0.0648 pF; the slew axis at 0.55 V is the kit's
# times each cell's own transition ratio, so the entry is the same table position at both points):
#   sg13g2_dfrbpq_1 CLK -> Q cell_rise: 13.1047 ns at 0.55 V -40 C, 0.425963 ns at 1.2 V 25 C: x30.76
#   sg13g2_dfrbpq_1 CLK -> Q cell_fall: 15.0438 ns at 0.55 V -40 C, 0.384916 ns at 1.2 V 25 C: x39.08
#   sg13g2_inv_1 A -> Y fall_transition: 7.41905 ns at 0.55 V -40 C, 0.212773 ns at 1.2 V 25 C: x34.87
#   sg13g2_inv_1 A -> Y rise_transition: 5.43384 ns at 0.55 V -40 C, 0.277137 ns at 1.2 V 25 C: x19.61
# Time scale k = the larger of the two CLK -> Q ratios = 39.08 (the falling edge: near threshold
# at -40 C the NMOS slows more than the PMOS, so the rise ratio alone, 30.76, would understate
# the falling edges' slow-down by 27%).
#
# period = 4.0 ns (scan_regs.sdc) x k = 156.3 ns, rounded up to 160 ns
create_clock -name clk -period 160 [get_ports clk]
set_propagated_clock [get_clocks clk]
# input transition = 0.05 ns (scan_regs.sdc) x the inverter's larger output-transition ratio
# (34.87, falling) = 1.743 ns, rounded up to 1.75 ns; inside every cell's slew axis at this point
set_input_transition 1.75 [all_inputs]
# input and output delay = 0.5 ns (scan_regs.sdc) x k = 19.54 ns, rounded up to 20 ns (1/8 of the
# period, as 0.5 ns is of 4.0 ns in scan_regs.sdc)
set_input_delay 20 -clock clk [get_ports {rst_n set_n se si en d0 d1 sel}]
set_output_delay 20 -clock clk [all_outputs]
# load unchanged from scan_regs.sdc: capacitance does not scale with supply
set_load 0.005 [all_outputs]
