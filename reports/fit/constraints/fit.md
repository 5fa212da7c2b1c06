# Fit out/cfit/FIT.json

## Corner tt

24 training points, 0.50-1.32 V, -40-150 C; drive model with 2 device(s). Residuals relative to each entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).

| class | numbers | rms residual | worst residual |
|---|---|---|---|
| constraint | 828 | 1.93% | 26.53% |
| slew axis | 464 | 0.40% | 1.40% |

Why the solver stopped:

- Converged { ftol: false, xtol: true }: 984
- Converged { ftol: true, xtol: false }: 156
- Converged { ftol: true, xtol: true }: 7
- LostPatience: 136
- User("residuals"): 9
- constant over the training points: 16
- linear least squares (SVD): 60

Largest residuals:

| number | rms | worst |
|---|---|---|
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [1][0] | 7.81% | 26.53% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [2][0] | 7.67% | 23.43% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [0][0] | 7.48% | 22.51% |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [3][0] | 7.94% | 22.17% |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint [3][0] | 5.67% | 18.32% |
| sg13g2_dlhq_1 GATE->D setup_falling rise_constraint [2][3] | 4.96% | 17.98% |
| sg13g2_dfrbpq_1 CLK->D hold_rising rise_constraint [3][2] | 4.23% | 14.51% |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint [2][0] | 3.48% | 14.28% |

