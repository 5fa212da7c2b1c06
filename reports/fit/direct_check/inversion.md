# Temperature-inversion voltages, corner tt

## Along the cell's own slew: the middle table entry

Away from the kit's corners each slew axis is the kit's scaled by the cell's own transition ratio at the point, so the middle entry is a different input slew at every (V, T): these figures mix the arc's temperature sensitivity with its input slew's (the next section holds the slew fixed). Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, ± 2 standard errors of two terms, the jackknife's (the entry refitted without each training row in turn) and the form's (as at a fixed entry, below; the fit's parameter covariance alone understated it, see docs/fit.md). Crossover: the supply where the -40 C and 125 C values are equal (model; and from the training data, read with the fit's shape between the supplies characterised at both ends). Spread: the inversion voltage over every entry of the table. Fit range 0.45-1.32 V, -40-150 C, 65 training points.

| cell | arc | table | dD/dT = 0 at 25 C (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall [3][3] | 1.174 V ± 0.053 V | 1.161 | 1.162 | 1.015-1.312 V | 38/49 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise [3][3] | 1.174 V ± 0.011 V | 1.185 | 1.185 | 1.016-1.303 V | 37/49 |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall [3][3] | 1.131 V ± 0.014 V | 1.132 | 1.135 | 1.013-1.309 V | 49/49 |
| sg13g2_inv_1 | A->Y combinational | cell_fall [3][3] | 1.070 V ± 0.021 V | 1.075 | 1.074 | 1.001-1.207 V | 34/49 |
| sg13g2_inv_1 | A->Y combinational | cell_rise [3][3] | 1.065 V ± 0.026 V | 1.072 | 1.074 | 0.994-1.309 V | 39/49 |

## At a fixed input slew and load: 0.3294 ns, 0.0648 pF, corner tt

Every library read at the same physical slew and load (bilinear, as a timing tool reads it), the slew axes being the fit's own at each (V, T). dD/dT = 0: the supply where the delay does not change with temperature at 25 C. Crossing: the supply where the -40 C and 125 C delays are equal; only the crossing decides which corner is the slower one. ± is 2 standard errors, the root-sum-square of three terms each taken as one: the fit's, the jackknife standard error (the entries read refitted without each training supply, and each temperature between the ends, in turn); the table's, how far the root moves when the slew axis is read with a quadratic through the nearest three entries instead of linearly (what a look-up between the entries misses); and the form's, how far the fit's error in the differences the figure is made of (the slope over the trained temperature steps next to 25 C; the cold-hot difference) at the training supplies either side moves it. Data: the training libraries' own crossing, read with the fit's shape between the supplies characterised at both ends. Worst temperature inside: the supplies (every 0.025 V) where the delay is largest at a temperature between the corners, with the largest excess over the slower corner.

| cell | arc | table | dD/dT = 0 at 25 C | crossing -40/125 C | crossing, data | slower corner at low supply | worst temperature inside the range |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | 1.216 V ± 0.033 (fit 0.004, table 0.015, form 0.006) | 1.230 V ± 0.024 (fit 0.004, table 0.011, form 0.001) | 1.229 | cold | 1.200-1.250 V (worst +0.21% at 1.225 V 46 C) |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | 1.211 V ± 0.038 (fit 0.005, table 0.016, form 0.009) | 1.198 V ± 0.026 (fit 0.004, table 0.001, form 0.012) | 1.197 | cold | nowhere |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall | 1.163 V ± 0.029 (fit 0.006, table 0.008, form 0.011) | 1.159 V ± 0.019 (fit 0.005, table 0.007, form 0.004) | 1.163 | cold | nowhere |
| sg13g2_inv_1 | A->Y combinational | cell_rise | 1.153 V ± 0.092 (fit 0.024, table 0.001, form 0.040) | 1.204 V ± 0.071 (fit 0.026, table 0.003, form 0.024) | 1.225 | cold | 0.950-1.300 V (worst +1.57% at 1.200 V 36 C) |
| sg13g2_inv_1 | A->Y combinational | cell_fall | 1.185 V ± 0.137 (fit 0.023, table 0.002, form 0.064) | 1.212 V ± 0.053 (fit 0.022, table 0.007, form 0.013) | 1.224 | cold | nowhere |

