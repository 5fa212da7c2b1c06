# Temperature-inversion voltages, corner tt

Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, with its standard error from the fit's parameter covariance. Crossover: the supply where the -40 C and 125 C values are equal (model; and fit-free, interpolated between training supplies). Spread: the inversion voltage over every entry of the table. Fit range 0.50-1.32 V, -40-150 C, 24 training points.

| cell | arc | table | inversion voltage (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.962 V ± 0.003 V | 0.974 | none | 0.962-1.081 V | 4/4 |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.962 V ± 0.003 V | 0.974 | none | 0.962-1.192 V | 4/4 |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint [2][2] | 0.642 V ± 0.074 V (also 1.016 V) | none | none | 0.642-1.304 V | 5/16 |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint [2][2] | 0.534 V ± 0.021 V (also 1.249 V) | 0.613 | none | 0.534-1.264 V | 4/16 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint [2][2] | 1.069 V ± 0.021 V | 1.145 | none | 0.970-1.300 V | 7/16 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint [2][2] | 1.295 V ± 0.100 V | none | none | 0.526-1.295 V | 8/16 |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.139 V ± 0.028 V | 1.194 | none | 0.649-1.278 V | 13/16 |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.144 V ± 0.027 V | 1.196 | none | 0.531-1.312 V | 13/16 |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.962 V ± 0.003 V | 0.974 | none | 0.959-0.962 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.947 V ± 0.004 V | 0.964 | none | 0.947-1.101 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.973 V ± 0.006 V | 0.978 | none | 0.973-1.122 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | 0.562 | none | 1.113-1.319 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint [2][2] | 0.585 V ± 0.022 V (also 1.185 V) | 0.599 | none | 0.585-1.259 V | 4/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint [2][2] | 0.981 V ± 0.021 V | 1.075 | none | 0.981-1.303 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.196 V ± 0.024 V | 1.241 | none | 0.605-1.319 V | 10/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.095 V ± 0.046 V | 1.118 | none | 0.700-1.319 V | 13/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.127 V ± 0.024 V | 1.177 | none | 0.601-1.308 V | 11/16 |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.948 V ± 0.004 V | 0.964 | none | 0.948-1.044 V | 4/4 |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 1.062-1.301 V | 5/16 |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.650-1.305 V | 6/16 |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.042-1.280 V | 5/16 |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.063-1.247 V | 5/16 |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint [0][2] | 0.947 V ± 0.004 V | 0.964 | none | 0.947-1.118 V | 4/4 |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint [2][2] | 1.161 V ± 0.019 V | 1.199 | none | 0.527-1.269 V | 9/16 |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint [2][2] | 1.030 V ± 0.005 V | 1.032 | none | 0.986-1.269 V | 4/16 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint [2][2] | 1.174 V ± 0.040 V | 1.190 | none | 0.945-1.301 V | 13/16 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint [2][2] | 1.056 V ± 0.009 V | 1.055 | none | 1.016-1.130 V | 4/16 |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint [0][2] | 0.948 V ± 0.004 V | 0.965 | none | 0.948-1.138 V | 4/4 |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.833-1.207 V | 3/16 |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.105-1.160 V | 3/16 |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.961 V ± 0.003 V | 0.974 | none | 0.961-1.086 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.948 V ± 0.004 V | 0.964 | none | 0.948-1.121 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.973 V ± 0.006 V | 0.978 | none | 0.973-1.107 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint [2][2] | 1.054 V ± 0.056 V | 1.115 | none | 0.886-1.311 V | 9/16 |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint [2][2] | 1.120 V ± 0.065 V | 1.193 | none | 0.506-1.299 V | 11/16 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint [2][2] | 1.046 V ± 0.016 V | 1.098 | none | 1.020-1.303 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.187 V ± 0.022 V | 1.227 | none | 0.654-1.300 V | 9/16 |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.084-1.300 V | 2/16 |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 1.060-1.268 V | 2/16 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint [2][2] | 1.200 V ± 0.023 V | 1.259 | none | 1.072-1.310 V | 5/16 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint [2][2] | 1.205 V ± 0.077 V | 1.257 | none | 0.574-1.318 V | 11/16 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint [2][2] | 1.119 V ± 0.049 V | 1.157 | none | 1.083-1.304 V | 5/16 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint [2][2] | 1.200 V ± 0.005 V | 1.243 | none | 0.684-1.299 V | 9/16 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint [2][2] | 1.171 V ± 0.033 V | 1.286 | none | 1.019-1.244 V | 4/16 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint [2][2] | 1.070 V ± 0.047 V | 1.115 | none | 0.513-1.271 V | 12/16 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint [2][2] | 1.130 V ± 0.019 V | 1.228 | none | 1.110-1.201 V | 4/16 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint [2][2] | 1.111 V ± 0.000 V | 1.125 | none | 0.652-1.274 V | 12/16 |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint [2][2] | 0.502 V ± 0.031 V | none | none | 0.502-1.241 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.173-1.233 V | 3/16 |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.955 V ± 0.004 V | 0.969 | none | 0.955-1.104 V | 4/4 |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint [2][2] | 1.303 V ± 0.026 V | 1.299 | none | 1.069-1.303 V | 9/16 |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | 1.316 | none | 1.124-1.319 V | 5/16 |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint [0][2] | 0.948 V ± 0.004 V | 0.965 | none | 0.948-1.095 V | 4/4 |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.960 V ± 0.003 V | 0.973 | none | 0.960-1.115 V | 4/4 |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.960 V ± 0.003 V | 0.973 | none | 0.960-1.090 V | 4/4 |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint [2][2] | 0.947 V ± 0.021 V | 1.019 | none | 0.882-1.301 V | 9/16 |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.569-1.287 V | 4/16 |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint [2][2] | 1.000 V ± 0.022 V | 1.034 | none | 0.925-1.283 V | 10/16 |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint [2][2] | 1.205 V ± 0.025 V | 1.223 | none | 0.580-1.205 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint [2][2] | 1.091 V ± 0.010 V | 1.198 | none | 0.889-1.312 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint [2][2] | 1.237 V ± 0.023 V | 1.265 | none | 0.534-1.255 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint [2][2] | 1.069 V ± 0.033 V | 1.130 | none | 1.043-1.285 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint [2][2] | 1.155 V ± 0.023 V | 1.171 | none | 0.561-1.318 V | 10/16 |

