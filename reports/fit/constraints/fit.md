# Fit out/cfit/FIT.json

## Corner tt

55 training points, 0.50-1.32 V, -40-150 C; drive model with 3 device(s). Residuals relative to each entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).

| class | numbers | rms residual | worst residual |
|---|---|---|---|
| constraint | 828 | 1.20% | 30.81% |
| slew axis | 464 | 0.03% | 0.10% |

Why the solver stopped:

- Converged { ftol: false, xtol: true }: 1056
- Converged { ftol: true, xtol: false }: 29
- Converged { ftol: true, xtol: true }: 3
- LostPatience: 197
- User("residuals"): 7
- constant over the training points: 16
- linear least squares (SVD): 60

Constraint fits are kept only if they stay between their training values (midpoints of neighbouring training points and grid-cell centres, within half the local spread plus 2.00% of the scale; `src/fit/lsq.rs`): 23 numbers found no such solution and keep the one that strays least (worst 14.33%).

Largest residuals:

| number | rms | worst |
|---|---|---|
| sg13g2_dlhq_1 GATE->D setup_falling rise_constraint [2][3] | 7.10% | 30.81% |
| sg13g2_dllrq_1 GATE_N->D setup_rising fall_constraint [3][3] | 5.77% | 29.12% |
| sg13g2_dfrbp_2 CLK->D hold_rising rise_constraint [0][3] | 5.52% | 24.88% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [0][0] | 5.33% | 23.83% |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint [3][0] | 5.67% | 23.08% |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint [1][0] | 5.11% | 23.06% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [1][0] | 5.40% | 22.65% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [2][0] | 5.16% | 22.61% |

