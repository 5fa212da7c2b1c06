# A deliberately wrong stimulus: D stays 0, so Q never rises after the clock edge. The delay
# measurement must fail and become an error naming the cell, arc, point and deck.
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

[[pins]]
name = "RESET_B"
direction = "input"

[[stimulus]]
name = "clk_q_rise_never"
init = { CLK = 0, D = 0, RESET_B = 0 }
steps = [{ RESET_B = 1 }]
edge = { CLK = 1 }
probes = [{ pin = "Q", edge = "rise" }]

[[capacitance]]
pin = "CLK"
init = { CLK = 0, D = 0, RESET_B = 1 }

[[capacitance]]
pin = "D"
init = { CLK = 0, D = 0, RESET_B = 1 }

[[capacitance]]
pin = "RESET_B"
init = { CLK = 0, D = 0, RESET_B = 1 }
