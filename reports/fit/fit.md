# Fit out/fit/FIT.json (not committed)

## Corner tt

43 training points, 0.45-1.32 V, -40-150 C; drive model with 2 device(s). Residuals relative to each entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).

| class | numbers | rms residual | worst residual |
|---|---|---|---|
| delay | 147 | 0.72% | 3.96% |
| transition | 147 | 0.63% | 1.71% |
| constraint | 108 | 3.44% | 75.08% |
| power | 148 | 3.58% | 23.15% |
| slew axis | 126 | 0.46% | 1.15% |

Why the solver stopped:

- Converged { ftol: false, xtol: true }: 381
- Converged { ftol: true, xtol: false }: 112
- Converged { ftol: true, xtol: true }: 32
- LostPatience: 3
- constant over the training points: 66
- linear least squares (SVD): 169

Largest residuals:

| number | rms | worst |
|---|---|---|
| sg13g2_dfrbpq_1 CLK->D hold_rising rise_constraint [3][0] | 15.13% | 75.08% |
| sg13g2_dfrbpq_1 CLK->D hold_rising fall_constraint [3][0] | 13.53% | 55.83% |
| sg13g2_dfrbpq_1 CLK->D hold_rising rise_constraint [2][0] | 9.94% | 52.03% |
| sg13g2_dfrbpq_1 CLK->D hold_rising fall_constraint [2][0] | 8.07% | 33.82% |
| sg13g2_dfrbpq_1 CLK->D hold_rising rise_constraint [1][0] | 6.36% | 32.10% |
| sg13g2_dfrbpq_1 internal_power Q related CLK rise_power [6][1] | 9.66% | 23.15% |
| sg13g2_dfrbpq_1 internal_power Q related CLK rise_power [6][2] | 9.65% | 23.13% |
| sg13g2_dfrbpq_1 internal_power Q related CLK rise_power [6][3] | 9.63% | 23.11% |

