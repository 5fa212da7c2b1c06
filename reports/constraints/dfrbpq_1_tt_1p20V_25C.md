# Constraint tables against the kit, in ps, with measured bounds

Ours: `pushout 10%: sg13g2_zetherm_tt_1p20V_25C.lib` (pushout 10%); spread from `pushout 5%: sg13g2_zetherm_tt_1p20V_25C.lib` (5%) and `pushout 15%: sg13g2_zetherm_tt_1p20V_25C.lib` (15%); kit: `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`.

Bound = bisection resolution (max(1 ps x delay/100 ps, 1% of the value)) + the largest |x(15%) - x(5%)| of the table.

| cell | arc | table | resolution ps | 5%-15% spread ps | bound ps | kit median abs error ps | kit worst ps | median within bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint | 41.8 | 0.8 | 42.6 | 15.6 | 40.8 | yes |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint | 41.8 | 23.6 | 65.4 | 14.3 | 40.8 | yes |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint | 5.7 | 63.3 | 69.0 | 11.1 | 53.6 | yes |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint | 6.2 | 43.8 | 50.0 | 5.9 | 16.1 | yes |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | 3.2 | 144.8 | 148.0 | 5.4 | 71.3 | yes |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint | 3.3 | 159.1 | 162.3 | 14.7 | 119.1 | yes |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint | 6.1 | 40.9 | 46.9 | 12.6 | 42.1 | yes |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint | 5.3 | 0.0 | 5.3 | 11.0 | 169.5 | no |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 41.8 | 5.1 | 46.9 | 24.5 | 40.8 | yes |

8 of 9 constraint tables have their median error against the kit within the bound.
