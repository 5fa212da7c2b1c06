# Temperature-inversion voltages, corner tt

Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, with its standard error from the fit's parameter covariance. Crossover: the supply where the -40 C and 125 C values are equal (model; and fit-free, interpolated between training supplies). Spread: the inversion voltage over every entry of the table. Fit range 0.45-1.32 V, -40-150 C, 65 training points.

| cell | arc | table | inversion voltage (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall [3][3] | 1.198 V ± 0.002 V | 1.201 | 1.202 | 1.042-1.314 V | 36/49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise [3][3] | 1.232 V ± 0.001 V | 1.238 | 1.240 | 1.050-1.301 V | 33/49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall [3][3] | 1.242 V ± 0.001 V | 1.238 | 1.240 | 1.041-1.311 V | 34/49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise [3][3] | 1.195 V ± 0.001 V | 1.200 | 1.202 | 1.026-1.318 V | 36/49 |
| sg13g2_dfrbp_2 | RESET_B->Q clear | cell_fall [3][3] | 1.161 V ± 0.003 V | 1.159 | 1.176 | 1.048-1.298 V | 49/49 |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | cell_rise [3][3] | 1.146 V ± 0.002 V | 1.148 | 1.165 | 1.030-1.299 V | 49/49 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall [3][3] | 1.172 V ± 0.002 V | 1.160 | 1.169 | 1.015-1.312 V | 38/49 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise [3][3] | 1.173 V ± 0.001 V | 1.185 | 1.188 | 1.016-1.304 V | 37/49 |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall [3][3] | 1.131 V ± 0.002 V | 1.132 | 1.147 | 1.013-1.309 V | 49/49 |
| sg13g2_dlhq_1 | D->Q combinational | cell_fall [3][3] | 1.159 V ± 0.002 V | 1.153 | 1.163 | 1.022-1.320 V | 45/49 |
| sg13g2_dlhq_1 | D->Q combinational | cell_rise [3][3] | 1.163 V ± 0.001 V | 1.174 | 1.179 | 1.011-1.308 V | 40/49 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall [3][3] | 1.180 V ± 0.002 V | 1.166 | 1.173 | 1.011-1.311 V | 36/49 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise [3][3] | 1.182 V ± 0.001 V | 1.194 | 1.195 | 1.014-1.276 V | 34/49 |
| sg13g2_dllrq_1 | D->Q combinational | cell_fall [3][3] | 1.156 V ± 0.002 V | 1.149 | 1.159 | 1.008-1.312 V | 46/49 |
| sg13g2_dllrq_1 | D->Q combinational | cell_rise [3][3] | 1.156 V ± 0.001 V | 1.164 | 1.170 | 1.012-1.295 V | 40/49 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall [3][3] | 1.149 V ± 0.001 V | 1.147 | 1.158 | 1.023-1.301 V | 49/49 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise [3][3] | 1.144 V ± 0.001 V | 1.157 | 1.165 | 1.019-1.288 V | 49/49 |
| sg13g2_dllrq_1 | RESET_B->Q clear | cell_fall [3][3] | 1.150 V ± 0.001 V | 1.150 | 1.160 | 1.012-1.317 V | 41/49 |
| sg13g2_dllrq_1 | RESET_B->Q preset | cell_rise [3][3] | 1.182 V ± 0.001 V | 1.194 | 1.196 | 1.006-1.317 V | 37/49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall [3][3] | 1.162 V ± 0.001 V | 1.152 | 1.163 | 1.031-1.299 V | 40/49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise [3][3] | 1.161 V ± 0.001 V | 1.167 | 1.174 | 1.028-1.318 V | 41/49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_fall [3][3] | 1.162 V ± 0.001 V | 1.152 | 1.163 | 1.031-1.299 V | 40/49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_rise [3][3] | 1.161 V ± 0.001 V | 1.167 | 1.174 | 1.028-1.318 V | 41/49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall [3][3] | 1.159 V ± 0.001 V | 1.153 | 1.163 | 1.032-1.291 V | 40/49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise [3][3] | 1.150 V ± 0.001 V | 1.155 | 1.164 | 1.018-1.296 V | 40/49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_fall [3][3] | 1.159 V ± 0.001 V | 1.153 | 1.163 | 1.032-1.291 V | 40/49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_rise [3][3] | 1.150 V ± 0.001 V | 1.155 | 1.164 | 1.018-1.296 V | 40/49 |
| sg13g2_sdfbbp_1 | RESET_B->Q clear | cell_fall [3][3] | 1.141 V ± 0.002 V | 1.147 | 1.155 | 1.028-1.311 V | 43/49 |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset | cell_rise [3][3] | 1.129 V ± 0.001 V | 1.141 | 1.154 | 1.009-1.318 V | 43/49 |
| sg13g2_sdfbbp_1 | SET_B->Q preset | cell_rise [3][3] | 1.127 V ± 0.000 V | 1.150 | 1.161 | 1.004-1.317 V | 43/49 |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear | cell_fall [3][3] | 1.135 V ± 0.001 V | 1.137 | 1.150 | 1.011-1.313 V | 41/49 |
| sg13g2_slgcp_1 | CLK->GCLK combinational | cell_fall [3][3] | 1.150 V ± 0.001 V | 1.150 | 1.160 | 1.002-1.298 V | 43/49 |
| sg13g2_slgcp_1 | CLK->GCLK combinational | cell_rise [3][3] | 1.188 V ± 0.001 V | 1.200 | 1.201 | 1.003-1.319 V | 37/49 |

