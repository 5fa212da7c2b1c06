# The known-answer cell of tests/cases/known_answer/and_rc.spice (see there).
cell = "zt_and_rc"
kind = "combinational"

[[pins]]
name = "Q"
direction = "output"
function = "(A&B)"

[[pins]]
name = "A"
direction = "input"

[[pins]]
name = "B"
direction = "input"

# setup of B to A: B rises x before A; Q must rise with its delay from A at most 10% longer
# than when B is long settled
[[constraint]]
name = "setup_b"
init = { A = 0, B = 0 }
steps = [{}]
reference = { A = 1 }
constrained = { B = 1 }
relation = "before"
probe = { pin = "Q", edge = "rise" }
check = "pushout"

# a stay check: B falls x before A rises, and Q must never rise through 50%. When B falls after
# A (x < 0), Q charges for -x and crosses 50% once -x exceeds tau ln 2: the answer is about
# -693 ps, at every slew (the ramps shift it by a few ps)
[[constraint]]
name = "stay_b"
init = { A = 0, B = 1 }
steps = [{}]
reference = { A = 1 }
constrained = { B = 0 }
relation = "before"
probe = { pin = "Q", edge = "rise" }
check = "stay"

[[capacitance]]
pin = "A"
init = { A = 0, B = 0 }

[[capacitance]]
pin = "B"
init = { A = 0, B = 0 }
