# Reduced sg13g2_dfrbpq_1 for a fast end-to-end test: written by the project from
# cells/sg13g2_dfrbpq_1.toml (CLK->Q, one setup search, capacitance, two leakage states).
cell = "sg13g2_dfrbpq_1"
kind = "ff"

[[pins]]
name = "Q"
direction = "output"
function = "IQ"

[[pins]]
name = "CLK"
direction = "input"
clock = true

[[pins]]
name = "D"
direction = "input"
attrs = { nextstate_type = '"data"' }

[[pins]]
name = "RESET_B"
direction = "input"

[[storage]]
group = "ff"
args = ["IQ", "IQN"]
attrs = { clear = '"!RESET_B"', clocked_on = '"CLK"', next_state = '"D"' }

# Q rises on CLK: reset holds Q low at the operating point, is released, then CLK captures D=1.

[[stimulus]]
name = "clk_q_rise"
init = { CLK = 0, D = 1, RESET_B = 0 }
steps = [{ RESET_B = 1 }]
edge = { CLK = 1 }
probes = [{ pin = "Q", edge = "rise" }]

# Q falls on CLK: capture a 1 first, then D=0 and the measured edge.

[[stimulus]]
name = "clk_q_fall"
init = { CLK = 0, D = 1, RESET_B = 1 }
steps = [{ CLK = 1 }, { CLK = 0, D = 0 }]
edge = { CLK = 1 }
probes = [{ pin = "Q", edge = "fall" }]

# RESET_B clears Q: capture a 1 with the clock low afterwards, then pull RESET_B low.

[[timing]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
cell_rise = "clk_q_rise.Q"
cell_fall = "clk_q_fall.Q"

[[capacitance]]
pin = "CLK"
init = { CLK = 0, D = 0, RESET_B = 0 }
steps = [{ RESET_B = 1 }]

[[capacitance]]
pin = "D"
init = { CLK = 0, D = 0, RESET_B = 0 }
steps = [{ RESET_B = 1 }]

[[capacitance]]
pin = "RESET_B"
init = { CLK = 0, D = 0, RESET_B = 0 }
steps = [{ RESET_B = 1 }]

# ---- constraints. Offsets are between 50% points; the constraint is the smallest offset that
# passes (see ConstraintSpec in src/cell/mod.rs).

# setup, D rising: Q low (reset released), D rises x before CLK; Q must rise without pushout.

[[constraint]]
name = "setup_d_rise"
init = { CLK = 0, D = 0, RESET_B = 0 }
steps = [{ RESET_B = 1 }]
reference = { CLK = 1 }
constrained = { D = 1 }
relation = "before"
probe = { pin = "Q", edge = "rise" }
check = "pushout"

# setup, D falling: Q high (captured earlier), D falls x before CLK; Q must fall.

[[timing]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
rise_constraint = "setup_d_rise"

[[leakage]]
when = "!CLK&!D&!RESET_B&!Q"
init = { CLK = 0, D = 0, RESET_B = 0 }
steps = []

[[leakage]]
when = "!CLK&!D&RESET_B&Q"
init = { CLK = 0, D = 1, RESET_B = 1 }
steps = [{ CLK = 1 }, { CLK = 0 }, { D = 0 }]
