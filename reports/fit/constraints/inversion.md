# Temperature-inversion voltages, corner tt

Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, with its standard error from the fit's parameter covariance. Crossover: the supply where the -40 C and 125 C values are equal (model; and fit-free, interpolated between training supplies). Spread: the inversion voltage over every entry of the table. Fit range 0.50-1.32 V, -40-150 C, 50 training points.

| cell | arc | table | inversion voltage (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.968 V ± 0.000 V | 0.979 | none | 0.968-1.108 V | 4/4 |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.968 V ± 0.000 V | 0.979 | none | 0.968-1.212 V | 4/4 |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.143-1.285 V | 5/16 |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint [2][2] | 0.615 V ± 0.004 V (also 1.194 V) | 0.620 | none | 0.615-1.249 V | 4/16 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint [2][2] | 0.997 V ± 0.010 V | 1.096 | none | 0.965-1.274 V | 6/16 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint [2][2] | 1.282 V ± 0.007 V | 1.279 | none | 0.657-1.306 V | 8/16 |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.213 V ± 0.009 V | 1.164 | none | 0.666-1.318 V | 12/16 |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.147 V ± 0.016 V | 1.144 | none | 0.580-1.311 V | 10/16 |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.968 V ± 0.000 V | 0.979 | none | 0.968-0.988 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.965 V ± 0.001 V | 0.978 | none | 0.965-1.119 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.965 V ± 0.001 V | 0.978 | none | 0.965-1.115 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | 0.570 | none | 1.172-1.320 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint [2][2] | 0.554 V ± 0.007 V | 0.585 | none | 0.554-1.268 V | 4/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint [2][2] | 1.021 V ± 0.007 V | 1.109 | none | 0.936-1.277 V | 6/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.257 V ± 0.006 V | 1.247 | none | 0.631-1.270 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.227 V ± 0.008 V | 1.220 | none | 0.680-1.278 V | 10/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.154 V ± 0.011 V | 1.157 | none | 0.596-1.305 V | 10/16 |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.965 V ± 0.001 V | 0.978 | none | 0.965-1.078 V | 4/4 |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 1.015-1.285 V | 5/16 |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.558-1.315 V | 6/16 |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.068-1.270 V | 5/16 |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.124-1.226 V | 2/16 |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint [0][2] | 0.964 V ± 0.001 V | 0.978 | none | 0.964-1.141 V | 4/4 |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint [2][2] | 1.193 V ± 0.005 V | 1.203 | none | 0.532-1.274 V | 9/16 |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint [2][2] | 1.027 V ± 0.004 V | 1.031 | none | 0.935-1.147 V | 5/16 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint [2][2] | 1.178 V ± 0.079 V | 1.149 | none | 0.902-1.272 V | 12/16 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint [2][2] | 1.056 V ± 0.007 V | 1.053 | none | 1.010-1.169 V | 4/16 |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint [0][2] | 0.967 V ± 0.000 V | 0.979 | none | 0.967-1.194 V | 4/4 |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.862-0.932 V | 2/16 |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.069-1.085 V | 2/16 |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.967 V ± 0.000 V | 0.979 | none | 0.967-1.082 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.978 | none | 0.966-1.094 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.966 V ± 0.000 V | 0.978 | none | 0.966-1.104 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint [2][2] | 0.996 V ± 0.011 V | 1.087 | none | 0.888-1.291 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint [2][2] | 1.205 V ± 0.009 V | 1.220 | none | 0.500-1.316 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint [2][2] | 1.012 V ± 0.007 V | 1.071 | none | 1.012-1.289 V | 7/16 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.246 V ± 0.008 V | 1.246 | none | 0.600-1.320 V | 9/16 |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.128-1.286 V | 2/16 |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 1.153-1.153 V | 1/16 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint [2][2] | 1.158 V ± 0.018 V | 1.251 | none | 0.969-1.315 V | 5/16 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint [2][2] | 1.293 V ± 0.026 V | 1.291 | none | 0.565-1.309 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint [2][2] | 1.124 V ± 0.014 V | 1.209 | none | 1.078-1.317 V | 5/16 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint [2][2] | 1.289 V ± 0.008 V | 1.294 | none | 0.659-1.289 V | 7/16 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint [2][2] | 1.131 V ± 0.022 V | 1.280 | none | 1.004-1.276 V | 4/16 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint [2][2] | 1.176 V ± 0.018 V | 1.161 | none | 0.509-1.307 V | 11/16 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint [2][2] | 1.160 V ± 0.013 V | 1.249 | none | 1.160-1.240 V | 4/16 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint [2][2] | 1.137 V ± 0.009 V | 1.139 | none | 0.644-1.301 V | 11/16 |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint [2][2] | 0.531 V ± 0.003 V | 0.552 | none | 0.531-1.275 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 0.970-1.269 V | 3/16 |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.978 | none | 0.966-1.099 V | 4/4 |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | 1.305 | none | 1.095-1.313 V | 8/16 |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | 1.307 | none | 1.108-1.289 V | 4/16 |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.978 | none | 0.966-1.136 V | 4/4 |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.967 V ± 0.000 V | 0.979 | none | 0.967-1.141 V | 4/4 |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.967 V ± 0.000 V | 0.979 | none | 0.967-1.115 V | 4/4 |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint [2][2] | 0.971 V ± 0.007 V | 1.036 | none | 0.745-1.314 V | 10/16 |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint [2][2] | 1.315 V ± 0.012 V | none | none | 0.546-1.315 V | 5/16 |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint [2][2] | 0.972 V ± 0.012 V | 1.008 | none | 0.918-1.305 V | 10/16 |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint [2][2] | 1.201 V ± 0.016 V | 1.260 | none | 0.555-1.311 V | 7/16 |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint [2][2] | 1.128 V ± 0.007 V | 1.184 | none | 0.771-1.316 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint [2][2] | 1.302 V ± 0.010 V | 1.310 | none | 0.549-1.302 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint [2][2] | 1.136 V ± 0.014 V | 1.176 | none | 1.101-1.292 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint [2][2] | 1.246 V ± 0.015 V | 1.246 | none | 0.558-1.264 V | 7/16 |

