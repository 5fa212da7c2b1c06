# Fit out/cfit/FIT.json

## Corner tt

50 training points, 0.50-1.32 V, -40-150 C; drive model with 3 device(s). Residuals relative to each entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).

| class | numbers | rms residual | worst residual |
|---|---|---|---|
| constraint | 828 | 1.17% | 29.15% |
| slew axis | 464 | 0.03% | 0.09% |

Why the solver stopped:

- Converged { ftol: false, xtol: true }: 1078
- Converged { ftol: true, xtol: false }: 18
- Converged { ftol: true, xtol: true }: 3
- LostPatience: 189
- User("residuals"): 4
- constant over the training points: 16
- linear least squares (SVD): 60

Constraint fits are kept only if they stay between their training values (midpoints of neighbouring training points and grid-cell centres, within half the local spread plus 2.00% of the scale; `src/fit/lsq.rs`): 25 numbers found no such solution and keep the one that strays least (worst 11.72%).

Largest residuals:

| number | rms | worst |
|---|---|---|
| sg13g2_dllrq_1 GATE_N->D setup_rising fall_constraint [3][3] | 6.04% | 29.15% |
| sg13g2_dlhq_1 GATE->D setup_falling rise_constraint [2][3] | 6.54% | 27.36% |
| sg13g2_dfrbp_2 CLK->D hold_rising rise_constraint [0][3] | 5.64% | 25.57% |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint [1][0] | 5.64% | 24.80% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [3][0] | 5.67% | 23.31% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [0][0] | 6.06% | 22.82% |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint [0][0] | 5.28% | 22.64% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [2][0] | 5.56% | 22.07% |

