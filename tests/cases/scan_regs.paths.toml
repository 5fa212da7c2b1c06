# Timed paths of scan_regs.v played back in ngspice (zetherm playback). For each path:
#  - `clock_points`: output pins in the launch clock's network before `from` (propagated
#    clock latency, e.g. a clock gate's GCLK), with their transitions;
#  - `from`: the launching clock pin, and the clock edge there;
#  - `points`: every output pin along the path with the transition the stimulus makes there,
#    in order; OpenSTA is asked for exactly this path (-rise_through/-fall_through each point);
#  - `to`: the endpoint pin (its net is the last point's);
#  - `init`, `steps`, `edge`: levels of every net the deck drives (design inputs and nets whose
#    driver is not instantiated), as in a cell file's stimulus: `init` at the operating point,
#    each step one slot after the other, then the measured `edge` on the clock port.
# The deck instantiates the path's cells and every cell with an input on a net they drive or on
# the clock port, so each net carries the loads of the Verilog.
design = "scan_regs.v"
sdc = "scan_regs.sdc"
clock = "clk"

# Scan flop 0 launches q0 through nand -> inv -> mux into scan flop 1's D (se = 0, sel = 0, d1 = 1).
[[path]]
name = "ff_gates_ff_rise"
kind = "flop -> gates -> flop"
from = ["u_sff0/CLK", "rise"]
points = [["u_sff0/Q", "rise"], ["u_nand0/Y", "fall"], ["u_inv0/Y", "rise"], ["u_mux0/X", "rise"]]
to = "u_sff1/D"
init = { clk = 0, d0 = 1, si = 0, se = 0, rst_n = 0, set_n = 1, d1 = 1, q3 = 0, sel = 0, n6 = 0, ge = 0 }
steps = [{ rst_n = 1 }]
edge = { clk = 1 }

[[path]]
name = "ff_gates_ff_fall"
kind = "flop -> gates -> flop"
from = ["u_sff0/CLK", "rise"]
points = [["u_sff0/Q", "fall"], ["u_nand0/Y", "rise"], ["u_inv0/Y", "fall"], ["u_mux0/X", "fall"]]
to = "u_sff1/D"
init = { clk = 0, d0 = 1, si = 0, se = 0, rst_n = 0, set_n = 1, d1 = 1, q3 = 0, sel = 0, n6 = 0, ge = 0 }
steps = [{ rst_n = 1 }, { clk = 1 }, { clk = 0, d0 = 0 }]
edge = { clk = 1 }

# The clock gate (enable ge = 1) passes clk to gclk; dfrbp_2 launches Q_N into dfrbpq_1's D.
[[path]]
name = "clock_gate_fall"
kind = "clock gate CLK -> GCLK -> flop -> flop"
from = ["u_ff2/CLK", "rise"]
clock_points = [["u_icg/GCLK", "rise"]]
points = [["u_ff2/Q_N", "fall"]]
to = "u_ff3/D"
init = { clk = 0, d0 = 0, si = 0, se = 0, rst_n = 0, set_n = 1, n3 = 0, n6 = 0, ge = 1, n4 = 1 }
steps = [{ rst_n = 1 }]
edge = { clk = 1 }

[[path]]
name = "clock_gate_rise"
kind = "clock gate CLK -> GCLK -> flop -> flop"
from = ["u_ff2/CLK", "rise"]
clock_points = [["u_icg/GCLK", "rise"]]
points = [["u_ff2/Q_N", "rise"]]
to = "u_ff3/D"
init = { clk = 0, d0 = 0, si = 0, se = 0, rst_n = 0, set_n = 1, n3 = 0, n6 = 0, ge = 1, n4 = 1 }
steps = [{ rst_n = 1 }, { clk = 1 }, { clk = 0, n4 = 0 }]
edge = { clk = 1 }

# The high-transparent latch dlhq_1 opens on the clock's rise and passes what the low-transparent
# dllrq_1 took while the clock was low, through nand -> inv into scan flop 2's D (q2 = 1).
[[path]]
name = "latch_gates_ff_rise"
kind = "latch GATE -> Q -> gates -> flop"
from = ["u_lat1/GATE", "rise"]
points = [["u_lat1/Q", "rise"], ["u_nand2/Y", "fall"], ["u_inv2/Y", "rise"]]
to = "u_sff2/D"
init = { clk = 1, d0 = 0, si = 0, se = 0, rst_n = 0, set_n = 1, n3 = 0, q3 = 0, q2 = 1, ge = 0 }
steps = [{ rst_n = 1 }, { clk = 0 }, { q3 = 1 }]
edge = { clk = 1 }

[[path]]
name = "latch_gates_ff_fall"
kind = "latch GATE -> Q -> gates -> flop"
from = ["u_lat1/GATE", "rise"]
points = [["u_lat1/Q", "fall"], ["u_nand2/Y", "rise"], ["u_inv2/Y", "fall"]]
to = "u_sff2/D"
init = { clk = 1, d0 = 0, si = 0, se = 0, rst_n = 0, set_n = 1, n3 = 0, q3 = 1, q2 = 1, ge = 0 }
steps = [{ rst_n = 1 }, { clk = 0 }, { clk = 1 }, { clk = 0, q3 = 0 }]
edge = { clk = 1 }

# The gated dfrbpq_1 launches Q into the low-transparent latch dllrq_1's D, checked where the
# latch opens on the clock's fall: at the SDC's period the design's worst setup path
# (zetherm block-inversion). Both flops load gclk, so the stimulus is the clock-gate paths'.
[[path]]
name = "gated_ff_latch_rise"
kind = "clock gate CLK -> GCLK -> flop -> latch"
from = ["u_ff3/CLK", "rise"]
clock_points = [["u_icg/GCLK", "rise"]]
points = [["u_ff3/Q", "rise"]]
to = "u_lat0/D"
init = { clk = 0, d0 = 0, si = 0, se = 0, rst_n = 0, set_n = 1, n2 = 0, sel = 0, n6 = 0, ge = 1, n4 = 1 }
steps = [{ rst_n = 1 }]
edge = { clk = 1 }

[[path]]
name = "gated_ff_latch_fall"
kind = "clock gate CLK -> GCLK -> flop -> latch"
from = ["u_ff3/CLK", "rise"]
clock_points = [["u_icg/GCLK", "rise"]]
points = [["u_ff3/Q", "fall"]]
to = "u_lat0/D"
init = { clk = 0, d0 = 0, si = 0, se = 0, rst_n = 0, set_n = 1, n2 = 0, sel = 0, n6 = 0, ge = 1, n4 = 1 }
steps = [{ rst_n = 1 }, { clk = 1 }, { clk = 0 }]
edge = { clk = 1 }
