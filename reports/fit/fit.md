# Fit work/fit6/fit65d3/FIT.json

## Corner tt

65 training points, 0.45-1.32 V, -40-150 C; drive model with 3 device(s). Residuals relative to each entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).

| class | numbers | rms residual | worst residual |
|---|---|---|---|
| delay | 1617 | 0.16% | 1.37% |
| transition | 1617 | 0.17% | 5.83% |
| power | 1624 | 4.22% | 70.60% |
| slew axis | 713 | 0.03% | 0.11% |

Why the solver stopped:

- Converged { ftol: false, xtol: true }: 3632
- Converged { ftol: true, xtol: false }: 16
- Converged { ftol: true, xtol: true }: 1
- LostPatience: 298
- constant over the training points: 716
- linear least squares (SVD): 1677

Largest residuals:

| number | rms | worst |
|---|---|---|
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][0] | 28.29% | 70.60% |
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][1] | 26.93% | 68.09% |
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][2] | 26.67% | 67.28% |
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][3] | 26.39% | 66.53% |
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][4] | 26.17% | 65.91% |
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][5] | 26.02% | 65.48% |
| sg13g2_slgcp_1 internal_power GCLK related CLK fall_power [6][6] | 25.84% | 65.08% |
| sg13g2_slgcp_1 internal_power GCLK related CLK rise_power [6][0] | 22.81% | 60.27% |

