# Temperature-inversion voltages, corner tt

## Along the cell's own slew: the middle table entry

Away from the kit's corners each slew axis is the kit's scaled by the cell's own transition ratio at the point, so the middle entry is a different input slew at every (V, T): these figures mix the arc's temperature sensitivity with its input slew's (the next section holds the slew fixed). Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, ± 2 standard errors of two terms, the jackknife's (the entry refitted without each training row in turn) and the form's (as at a fixed entry, below; the fit's parameter covariance alone understated it, see docs/fit.md). Crossover: the supply where the -40 C and 125 C values are equal (model; and from the training data, read with the fit's shape between the supplies characterised at both ends). Spread: the inversion voltage over every entry of the table. Fit range 0.45-1.32 V, -40-150 C, 65 training points.

| cell | arc | table | dD/dT = 0 at 25 C (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | A->X combinational | cell_fall [3][3] | 1.171 V ± 0.016 V | 1.168 | 1.169 | 1.009-1.307 V | 42/49 |
| sg13g2_buf_1 | A->X combinational | cell_rise [3][3] | 1.173 V ± 0.019 V | 1.184 | 1.183 | 0.997-1.306 V | 38/49 |
| sg13g2_buf_4 | A->X combinational | cell_fall [3][3] | 1.310 V (± not determined: a supply left out moves it past 0.1 V) | none | none | 1.020-1.312 V | 26/49 |
| sg13g2_buf_4 | A->X combinational | cell_rise [3][3] | 1.222 V ± 0.017 V | 1.219 | 1.219 | 1.016-1.320 V | 39/49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall [3][3] | 1.198 V ± 0.017 V | 1.201 | 1.202 | 1.042-1.314 V | 36/49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise [3][3] | 1.232 V ± 0.011 V | 1.238 | 1.238 | 1.049-1.301 V | 33/49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall [3][3] | 1.242 V ± 0.011 V | 1.238 | 1.237 | 1.041-1.311 V | 34/49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise [3][3] | 1.195 V ± 0.015 V | 1.200 | 1.202 | 1.026-1.318 V | 36/49 |
| sg13g2_dfrbp_2 | RESET_B->Q clear | cell_fall [3][3] | 1.161 V ± 0.057 V | 1.159 | 1.167 | 1.048-1.297 V | 49/49 |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | cell_rise [3][3] | 1.146 V ± 0.050 V | 1.148 | 1.155 | 1.030-1.299 V | 49/49 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall [3][3] | 1.174 V ± 0.053 V | 1.161 | 1.162 | 1.015-1.312 V | 38/49 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise [3][3] | 1.174 V ± 0.011 V | 1.185 | 1.185 | 1.016-1.303 V | 37/49 |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall [3][3] | 1.131 V ± 0.014 V | 1.132 | 1.135 | 1.013-1.309 V | 49/49 |
| sg13g2_inv_1 | A->Y combinational | cell_fall [3][3] | 1.070 V ± 0.021 V | 1.075 | 1.074 | 1.001-1.207 V | 34/49 |
| sg13g2_inv_1 | A->Y combinational | cell_rise [3][3] | 1.065 V ± 0.026 V | 1.072 | 1.074 | 0.994-1.309 V | 39/49 |
| sg13g2_mux2_1 | A0->X combinational | cell_fall [3][3] | 1.132 V ± 0.008 V | 1.134 | 1.135 | 1.012-1.275 V | 49/49 |
| sg13g2_mux2_1 | A0->X combinational | cell_rise [3][3] | 1.135 V ± 0.011 V | 1.144 | 1.143 | 1.000-1.309 V | 39/49 |
| sg13g2_mux2_1 | A1->X combinational | cell_fall [3][3] | 1.132 V ± 0.008 V | 1.134 | 1.135 | 1.015-1.275 V | 49/49 |
| sg13g2_mux2_1 | A1->X combinational | cell_rise [3][3] | 1.135 V ± 0.010 V | 1.144 | 1.144 | 0.999-1.309 V | 39/49 |
| sg13g2_mux2_1 | S->X combinational | cell_fall [3][3] | 1.163 V ± 0.031 V | 1.167 | 1.174 | 1.008-1.310 V | 43/49 |
| sg13g2_mux2_1 | S->X combinational | cell_rise [3][3] | 1.166 V ± 0.013 V | 1.178 | 1.180 | 1.000-1.300 V | 36/49 |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | cell_fall [3][3] | 1.163 V ± 0.031 V | 1.167 | 1.174 | 1.008-1.310 V | 43/49 |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | cell_rise [3][3] | 1.166 V ± 0.013 V | 1.178 | 1.180 | 1.000-1.300 V | 36/49 |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | cell_fall [3][3] | 1.168 V ± 0.037 V | 1.159 | 1.160 | 1.007-1.312 V | 39/49 |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | cell_rise [3][3] | 1.148 V ± 0.017 V | 1.161 | 1.162 | 1.004-1.304 V | 43/49 |
| sg13g2_nand2_1 | A->Y combinational | cell_fall [3][3] | 1.088 V ± 0.027 V | 1.088 | 1.091 | 1.024-1.303 V | 42/49 |
| sg13g2_nand2_1 | A->Y combinational | cell_rise [3][3] | 1.092 V ± 0.038 V | 1.093 | 1.095 | 0.994-1.316 V | 39/49 |
| sg13g2_nand2_1 | B->Y combinational | cell_fall [3][3] | 1.107 V ± 0.024 V | 1.111 | 1.111 | 1.024-1.291 V | 37/49 |
| sg13g2_nand2_1 | B->Y combinational | cell_rise [3][3] | 1.087 V ± 0.084 V | 1.088 | 1.094 | 0.994-1.296 V | 39/49 |

## At a fixed input slew and load: 0.3294 ns, 0.0648 pF, corner tt

Every library read at the same physical slew and load (bilinear, as a timing tool reads it), the slew axes being the fit's own at each (V, T). dD/dT = 0: the supply where the delay does not change with temperature at 25 C. Crossing: the supply where the -40 C and 125 C delays are equal; only the crossing decides which corner is the slower one. ± is 2 standard errors, the root-sum-square of three terms each taken as one: the fit's, the jackknife standard error (the entries read refitted without each training supply, and each temperature between the ends, in turn); the table's, how far the root moves when the slew axis is read with a quadratic through the nearest three entries instead of linearly (what a look-up between the entries misses); and the form's, how far the fit's error in the differences the figure is made of (the slope over the trained temperature steps next to 25 C; the cold-hot difference) at the training supplies either side moves it. Data: the training libraries' own crossing, read with the fit's shape between the supplies characterised at both ends. Worst temperature inside: the supplies (every 0.025 V) where the delay is largest at a temperature between the corners, with the largest excess over the slower corner.

| cell | arc | table | dD/dT = 0 at 25 C | crossing -40/125 C | crossing, data | slower corner at low supply | worst temperature inside the range |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | A->X combinational | cell_rise | 1.219 V ± 0.037 (fit 0.005, table 0.017, form 0.005) | 1.231 V ± 0.029 (fit 0.003, table 0.014, form 0.001) | 1.230 | cold | 1.225-1.250 V (worst +0.17% at 1.225 V 43 C) |
| sg13g2_buf_1 | A->X combinational | cell_fall | 1.205 V ± 0.046 (fit 0.003, table 0.017, form 0.016) | 1.204 V ± 0.008 (fit 0.002, table 0.003, form 0.002) | 1.206 | cold | nowhere |
| sg13g2_buf_4 | A->X combinational | cell_rise | none in 0.565-1.320 V | none in 0.565-1.320 V | none | cold | nowhere |
| sg13g2_buf_4 | A->X combinational | cell_fall | none in 0.565-1.320 V | none in 0.565-1.320 V | none | cold | nowhere |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | 1.299 V ± 0.039 (fit 0.009, table 0.016, form 0.007) | 1.302 V ± 0.035 (fit 0.010, table 0.015, form 0.001) | 1.303 | cold | nowhere |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | 1.252 V ± 0.038 (fit 0.005, table 0.014, form 0.012) | 1.250 V ± 0.031 (fit 0.002, table 0.015, form 0.001) | 1.251 | cold | nowhere |
| sg13g2_dfrbp_2 | RESET_B->Q clear | cell_fall | 1.200 V ± 0.038 (fit 0.014, table 0.000, form 0.013) | 1.192 V ± 0.044 (fit 0.018, table 0.001, form 0.012) | 1.204 | cold | nowhere |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | 1.253 V ± 0.039 (fit 0.003, table 0.018, form 0.007) | 1.256 V ± 0.035 (fit 0.001, table 0.017, form 0.002) | 1.258 | cold | nowhere |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | 1.315 V (± not determined) (fit 0.015, table NaN, form 0.005) | 1.306 V (± not determined) (fit 0.013, table NaN, form 0.002) | 1.306 | cold | nowhere |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | cell_rise | 1.189 V ± 0.089 (fit 0.016, table 0.013, form 0.039) | 1.181 V ± 0.036 (fit 0.013, table 0.004, form 0.012) | 1.192 | cold | nowhere |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | 1.216 V ± 0.033 (fit 0.004, table 0.015, form 0.006) | 1.230 V ± 0.024 (fit 0.004, table 0.011, form 0.001) | 1.229 | cold | 1.200-1.250 V (worst +0.21% at 1.225 V 46 C) |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | 1.211 V ± 0.038 (fit 0.005, table 0.016, form 0.009) | 1.198 V ± 0.026 (fit 0.004, table 0.001, form 0.012) | 1.197 | cold | nowhere |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall | 1.163 V ± 0.029 (fit 0.006, table 0.008, form 0.011) | 1.159 V ± 0.019 (fit 0.005, table 0.007, form 0.004) | 1.163 | cold | nowhere |
| sg13g2_inv_1 | A->Y combinational | cell_rise | 1.153 V ± 0.092 (fit 0.024, table 0.001, form 0.040) | 1.204 V ± 0.071 (fit 0.026, table 0.003, form 0.024) | 1.225 | cold | 0.950-1.300 V (worst +1.57% at 1.200 V 36 C) |
| sg13g2_inv_1 | A->Y combinational | cell_fall | 1.185 V ± 0.137 (fit 0.023, table 0.002, form 0.064) | 1.212 V ± 0.053 (fit 0.022, table 0.007, form 0.013) | 1.224 | cold | nowhere |
| sg13g2_mux2_1 | A0->X combinational | cell_rise | 1.200 V ± 0.043 (fit 0.003, table 0.021, form 0.001) | 1.192 V ± 0.009 (fit 0.004, table 0.000, form 0.002) | 1.190 | cold | 1.175-1.200 V (worst +0.06% at 1.200 V 63 C) |
| sg13g2_mux2_1 | A0->X combinational | cell_fall | 1.188 V ± 0.024 (fit 0.005, table 0.009, form 0.007) | 1.177 V ± 0.007 (fit 0.003, table 0.002, form 0.001) | 1.177 | cold | nowhere |
| sg13g2_mux2_1 | A1->X combinational | cell_rise | 1.200 V ± 0.042 (fit 0.003, table 0.021, form 0.001) | 1.193 V ± 0.008 (fit 0.004, table 0.000, form 0.002) | 1.191 | cold | 1.175-1.200 V (worst +0.07% at 1.200 V 61 C) |
| sg13g2_mux2_1 | A1->X combinational | cell_fall | 1.188 V ± 0.024 (fit 0.005, table 0.009, form 0.006) | 1.177 V ± 0.007 (fit 0.002, table 0.002, form 0.001) | 1.177 | cold | nowhere |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | cell_rise | 1.224 V ± 0.048 (fit 0.003, table 0.022, form 0.009) | 1.239 V ± 0.038 (fit 0.002, table 0.019, form 0.000) | 1.239 | cold | 1.250-1.250 V (worst +0.02% at 1.250 V 101 C) |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | cell_fall | 1.209 V ± 0.058 (fit 0.012, table 0.018, form 0.019) | 1.216 V ± 0.032 (fit 0.010, table 0.009, form 0.008) | 1.221 | cold | 1.225-1.225 V (worst +0.01% at 1.225 V 78 C) |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | cell_rise | 1.183 V ± 0.027 (fit 0.003, table 0.012, form 0.005) | 1.190 V ± 0.006 (fit 0.002, table 0.002, form 0.002) | 1.189 | cold | 1.100-1.250 V (worst +0.73% at 1.200 V 41 C) |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | cell_fall | 1.200 V ± 0.019 (fit 0.000, table 0.009, form 0.002) | 1.190 V ± 0.013 (fit 0.003, table 0.001, form 0.006) | 1.190 | cold | nowhere |
| sg13g2_mux2_1 | S->X combinational | cell_rise | 1.224 V ± 0.048 (fit 0.003, table 0.022, form 0.009) | 1.239 V ± 0.038 (fit 0.002, table 0.019, form 0.000) | 1.239 | cold | 1.250-1.250 V (worst +0.02% at 1.250 V 101 C) |
| sg13g2_mux2_1 | S->X combinational | cell_fall | 1.209 V ± 0.058 (fit 0.012, table 0.018, form 0.019) | 1.216 V ± 0.032 (fit 0.010, table 0.009, form 0.008) | 1.221 | cold | 1.225-1.225 V (worst +0.01% at 1.225 V 78 C) |
| sg13g2_nand2_1 | A->Y combinational | cell_rise | 1.186 V ± 0.105 (fit 0.007, table 0.000, form 0.052) | 1.220 V ± 0.016 (fit 0.005, table 0.005, form 0.004) | 1.224 | cold | 0.925-1.300 V (worst +1.49% at 1.225 V 36 C) |
| sg13g2_nand2_1 | A->Y combinational | cell_fall | 1.116 V ± 0.056 (fit 0.007, table 0.001, form 0.027) | 1.124 V ± 0.018 (fit 0.007, table 0.001, form 0.006) | 1.127 | cold | nowhere |
| sg13g2_nand2_1 | B->Y combinational | cell_rise | 1.179 V ± 0.153 (fit 0.006, table 0.003, form 0.076) | 1.211 V ± 0.021 (fit 0.007, table 0.002, form 0.008) | 1.218 | cold | 0.950-1.300 V (worst +1.79% at 1.200 V 29 C) |
| sg13g2_nand2_1 | B->Y combinational | cell_fall | 1.146 V ± 0.064 (fit 0.007, table 0.001, form 0.031) | 1.156 V ± 0.019 (fit 0.008, table 0.001, form 0.005) | 1.155 | cold | nowhere |

