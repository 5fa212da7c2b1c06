# Temperature-inversion voltages, corner tt

Inversion voltage: the supply where dD/dT = 0 at 25 C on the fitted model, at the middle table entry, with its standard error from the fit's parameter covariance. Crossover: the supply where the -40 C and 125 C values are equal (model; and fit-free, interpolated between training supplies). Spread: the inversion voltage over every entry of the table. Fit range 0.45-1.32 V, -40-150 C, 43 training points.

| cell | arc | table | inversion voltage (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint [0][2] | 0.958 V ± 0.005 V | 0.966 | 0.985 | 0.958-1.093 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint [0][2] | 0.941 V ± 0.003 V | 0.958 | 0.985 | 0.941-1.071 V | 4/4 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint [2][2] | 0.571 V ± 0.019 V (also 0.834 V) | 0.558 | none | 0.571-1.312 V | 9/16 |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint [2][2] | 0.532 V ± 0.019 V (also 1.241 V) | 0.616 | none | 0.532-0.721 V | 4/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint [2][2] | 0.991 V ± 0.006 V | 1.096 | 1.138 | 0.978-1.305 V | 7/16 |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint [2][2] | 1.254 V ± 0.033 V | 1.273 | 1.253 | 0.668-1.305 V | 9/16 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall [3][3] | 1.148 V ± 0.009 V | 1.159 | 1.169 | 1.011-1.310 V | 43/49 |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise [3][3] | 1.147 V ± 0.009 V | 1.166 | 1.188 | 1.006-1.318 V | 40/49 |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint [2][2] | 1.132 V ± 0.023 V | 1.158 | 1.179 | 0.453-1.292 V | 13/16 |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint [2][2] | 1.133 V ± 0.023 V | 1.161 | none | 0.608-1.317 V | 13/16 |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall [3][3] | 1.122 V ± 0.010 V | 1.135 | 1.147 | 1.013-1.300 V | 49/49 |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint [0][2] | 0.940 V ± 0.005 V | 0.957 | 0.985 | 0.940-1.034 V | 4/4 |

