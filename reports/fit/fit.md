# Fit FIT.json (seven cells, 65-point grid, docs/fit.md)

## Corner tt

65 training points, 0.45-1.32 V, -40-150 C; drive model with 3 device(s). Residuals relative to each entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).

| class | numbers | rms residual | worst residual |
|---|---|---|---|
| delay | 1421 | 0.28% | 19.82% |
| transition | 1421 | 0.27% | 6.32% |
| power | 1424 | 9.45% | 172.37% |
| slew axis | 623 | 0.19% | 1.43% |

Why the solver stopped:

- Converged { ftol: false, xtol: true }: 3095
- Converged { ftol: true, xtol: false }: 16
- LostPatience: 351
- User("residuals"): 3
- constant over the training points: 628
- linear least squares (SVD): 1463

Largest residuals:

| number | rms | worst |
|---|---|---|
| sg13g2_inv_1 internal_power Y related A fall_power [6][1] | 63.12% | 172.37% |
| sg13g2_nand2_1 internal_power Y related B fall_power [6][0] | 69.69% | 171.04% |
| sg13g2_nand2_1 internal_power Y related B fall_power [6][1] | 61.74% | 168.12% |
| sg13g2_inv_1 internal_power Y related A fall_power [6][0] | 69.23% | 166.33% |
| sg13g2_inv_1 internal_power Y related A fall_power [6][2] | 58.35% | 166.13% |
| sg13g2_nand2_1 internal_power Y related B fall_power [6][2] | 56.37% | 161.05% |
| sg13g2_nand2_1 internal_power Y related A fall_power [6][0] | 64.16% | 157.45% |
| sg13g2_inv_1 internal_power Y related A fall_power [6][3] | 52.06% | 154.39% |

