# Temperature-inversion voltages, corner tt

Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, with its standard error from the fit's parameter covariance. Crossover: the supply where the -40 C and 125 C values are equal (model; and fit-free, interpolated between training supplies). Spread: the inversion voltage over every entry of the table. Fit range 0.50-1.32 V, -40-150 C, 55 training points.

| cell | arc | table | inversion voltage (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.968 V ± 0.000 V | 0.979 | none | 0.968-1.108 V | 4/4 |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.968 V ± 0.000 V | 0.979 | none | 0.968-1.214 V | 4/4 |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | 0.555 | none | 0.517-1.306 V | 4/16 |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint [2][2] | 0.612 V ± 0.004 V | 0.620 | none | 0.612-1.261 V | 4/16 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint [2][2] | 1.007 V ± 0.009 V | 1.105 | none | 0.993-1.318 V | 7/16 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint [2][2] | 1.293 V ± 0.014 V | 1.265 | none | 0.637-1.305 V | 8/16 |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.225 V ± 0.007 V | 1.195 | none | 0.673-1.283 V | 10/16 |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.186 V ± 8.506 V | 1.176 | none | 0.583-1.303 V | 10/16 |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.968 V ± 0.000 V | 0.979 | none | 0.968-0.999 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.965 V ± 0.000 V | 0.978 | none | 0.965-1.127 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.965 V ± 0.000 V | 0.978 | none | 0.965-1.120 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | 0.573 | none | 0.539-1.277 V | 6/16 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint [2][2] | 0.565 V ± 0.009 V (also 1.235 V) | 0.587 | none | 0.565-1.274 V | 3/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint [2][2] | 1.029 V ± 0.010 V | 1.138 | none | 0.943-1.318 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.238 V ± 0.009 V | 1.231 | none | 0.630-1.265 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.198 V ± 0.005 V | 1.183 | none | 0.682-1.301 V | 10/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.175 V ± 0.008 V | 1.168 | none | 0.590-1.301 V | 10/16 |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.965 V ± 0.000 V | 0.978 | none | 0.965-1.057 V | 4/4 |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.982-1.279 V | 5/16 |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.547-1.300 V | 6/16 |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.077-1.267 V | 5/16 |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.105-1.243 V | 4/16 |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint [0][2] | 0.965 V ± 0.001 V | 0.978 | none | 0.965-1.129 V | 4/4 |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint [2][2] | 1.176 V ± 0.009 V | 1.193 | none | 0.535-1.282 V | 9/16 |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint [2][2] | 1.028 V ± 0.004 V | 1.033 | none | 0.993-1.203 V | 4/16 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint [2][2] | 1.183 V ± 0.033 V | 1.186 | none | 0.971-1.274 V | 12/16 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint [2][2] | 1.056 V ± 0.006 V | 1.057 | none | 1.015-1.168 V | 4/16 |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.979 | none | 0.966-1.179 V | 4/4 |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 0.853-1.158 V | 3/16 |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.057-1.171 V | 3/16 |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.979 | none | 0.966-1.085 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.979 | none | 0.966-1.135 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.966 V ± 0.000 V | 0.979 | none | 0.966-1.139 V | 4/4 |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint [2][2] | 0.983 V ± 0.016 V | 1.066 | none | 0.912-1.312 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint [2][2] | 1.178 V ± 0.010 V | 1.183 | none | 0.503-1.219 V | 6/16 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint [2][2] | 1.016 V ± 0.011 V | 1.073 | none | 1.016-1.287 V | 7/16 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.210 V ± 0.007 V | 1.221 | none | 0.603-1.315 V | 9/16 |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.127-1.303 V | 2/16 |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | none | none | 1.074-1.074 V | 1/16 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint [2][2] | 1.186 V ± 0.019 V | 1.265 | none | 0.999-1.307 V | 5/16 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint [2][2] | 1.314 V ± 0.008 V | 1.293 | none | 0.561-1.314 V | 7/16 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint [2][2] | 1.141 V ± 0.015 V | 1.221 | none | 1.077-1.308 V | 5/16 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint [2][2] | 1.287 V ± 0.006 V | 1.288 | none | 0.666-1.301 V | 8/16 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint [2][2] | 1.170 V ± 0.018 V | 1.284 | none | 1.025-1.267 V | 4/16 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint [2][2] | 1.118 V ± 0.008 V | 1.121 | none | 0.511-1.310 V | 11/16 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint [2][2] | 1.169 V ± 0.013 V | 1.253 | none | 1.156-1.203 V | 4/16 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint [2][2] | 1.144 V ± 0.008 V | 1.159 | none | 0.616-1.320 V | 11/16 |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint [2][2] | 0.527 V ± 0.003 V | 0.553 | none | 0.527-1.266 V | 7/16 |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: cold is slower everywhere | none | none | 1.017-1.166 V | 3/16 |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.979 | none | 0.966-1.094 V | 4/4 |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | 1.314 | none | 1.076-1.301 V | 7/16 |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint [2][2] | 1.298 V ± 0.034 V | none | none | 1.115-1.298 V | 4/16 |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint [0][2] | 0.966 V ± 0.000 V | 0.979 | none | 0.966-1.109 V | 4/4 |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.967 V ± 0.000 V | 0.979 | none | 0.967-1.145 V | 4/4 |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.967 V ± 0.000 V | 0.979 | none | 0.967-1.124 V | 4/4 |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint [2][2] | 0.953 V ± 0.010 V | 1.017 | none | 0.747-1.315 V | 10/16 |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint [2][2] | 1.316 V ± 0.017 V | none | none | 0.559-1.316 V | 5/16 |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint [2][2] | 0.976 V ± 0.010 V | 1.012 | none | 0.933-1.300 V | 10/16 |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint [2][2] | 1.232 V ± 0.013 V | 1.269 | none | 0.550-1.232 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint [2][2] | 1.127 V ± 0.014 V | 1.210 | none | 0.776-1.317 V | 6/16 |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint [2][2] | no inversion in 0.50-1.32 V: hot is slower everywhere | 1.304 | none | 0.561-1.257 V | 5/16 |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint [2][2] | 1.119 V ± 0.009 V | 1.162 | none | 1.056-1.316 V | 7/16 |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint [2][2] | 1.203 V ± 0.012 V | 1.215 | none | 0.555-1.269 V | 7/16 |

