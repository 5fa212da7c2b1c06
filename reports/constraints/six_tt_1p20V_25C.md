# Constraint tables against the kit, in ps, with measured bounds

Ours: `pushout 10%: sg13g2_zetherm_tt_1p20V_25C.lib` (pushout 10%); spread from `pushout 5%: sg13g2_zetherm_tt_1p20V_25C.lib` (5%) and `pushout 15%: sg13g2_zetherm_tt_1p20V_25C.lib` (15%); kit: `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`.

Bound = bisection resolution (max(1 ps x delay/100 ps, 1% of the value)) + the largest |x(15%) - x(5%)| of the table.

| cell | arc | table | resolution ps | 5%-15% spread ps | bound ps | kit median abs error ps | kit worst ps | median within bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint | 41.8 | 5.5 | 47.3 | 14.3 | 40.8 | yes |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint | 41.8 | 22.1 | 63.9 | 14.3 | 40.8 | yes |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint | 5.6 | 58.8 | 64.3 | 10.5 | 43.6 | yes |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint | 6.3 | 51.6 | 57.9 | 6.0 | 17.1 | yes |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | 3.1 | 159.1 | 162.2 | 6.7 | 76.2 | yes |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint | 3.3 | 152.0 | 155.3 | 10.2 | 92.4 | yes |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint | 6.0 | 50.0 | 56.0 | 9.8 | 38.8 | yes |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint | 5.4 | 0.0 | 5.4 | 10.9 | 186.8 | no |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint | 41.8 | 8.1 | 49.9 | 14.3 | 40.8 | yes |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint | 41.8 | 0.8 | 42.6 | 15.6 | 40.8 | yes |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint | 41.8 | 23.6 | 65.4 | 14.3 | 40.8 | yes |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint | 5.7 | 63.3 | 69.0 | 11.1 | 53.6 | yes |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint | 6.2 | 43.8 | 50.0 | 5.9 | 16.1 | yes |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | 3.2 | 144.8 | 148.0 | 5.4 | 71.3 | yes |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint | 3.3 | 159.1 | 162.3 | 14.7 | 119.1 | yes |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint | 6.1 | 40.9 | 46.9 | 12.6 | 42.1 | yes |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint | 5.3 | 0.0 | 5.3 | 11.0 | 169.5 | no |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 41.8 | 5.1 | 46.9 | 24.5 | 40.8 | yes |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint | 41.8 | 24.2 | 66.0 | 15.2 | 40.8 | yes |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint | 41.8 | 21.4 | 63.2 | 14.3 | 40.8 | yes |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint | 5.6 | 22.7 | 28.3 | 7.1 | 16.5 | yes |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint | 5.8 | 138.3 | 144.1 | 4.2 | 21.2 | yes |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint | 4.9 | 32.4 | 37.2 | 7.1 | 20.3 | yes |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint | 4.8 | 30.4 | 35.2 | 6.9 | 23.6 | yes |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint | 4.5 | 33.8 | 38.3 | 3.2 | 8.0 | yes |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint | 4.0 | 0.0 | 4.0 | 15.5 | 190.5 | no |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 41.8 | 0.0 | 41.8 | 14.3 | 40.8 | yes |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint | 6.4 | 21.9 | 28.4 | 9.3 | 19.9 | yes |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint | 6.2 | 135.8 | 141.9 | 7.0 | 16.4 | yes |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint | 5.6 | 30.5 | 36.1 | 7.6 | 24.3 | yes |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint | 5.2 | 32.6 | 37.8 | 10.4 | 19.0 | yes |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint | 6.1 | 27.1 | 33.3 | 8.4 | 21.5 | yes |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint | 5.3 | 139.2 | 144.6 | 10.7 | 16.8 | yes |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint | 5.4 | 30.8 | 36.1 | 20.0 | 42.8 | yes |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint | 4.4 | 25.8 | 30.2 | 8.2 | 18.5 | yes |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint | 11.0 | 459.0 | 470.0 | 16.3 | 149.8 | yes |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint | 4.9 | 0.0 | 4.9 | 17.2 | 143.1 | no |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint | 7.1 | 486.1 | 493.1 | 51.2 | 388.9 | yes |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint | 4.7 | 0.0 | 4.7 | 37.0 | 61.7 | no |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint | 41.8 | 0.0 | 41.8 | 14.3 | 40.8 | yes |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | 3.8 | 224.1 | 227.8 | 14.6 | 132.8 | yes |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint | 2.8 | 18.2 | 21.0 | 1.6 | 9.3 | yes |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint | 3.7 | 0.0 | 3.7 | 3.1 | 10.7 | yes |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint | 2.7 | 0.0 | 2.7 | 0.7 | 2.2 | yes |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint | 41.8 | 2.4 | 44.2 | 14.3 | 40.8 | yes |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint | 3.6 | 11.3 | 14.9 | 3.3 | 9.5 | yes |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | 3.6 | 215.6 | 219.2 | 14.2 | 135.6 | yes |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | 3.5 | 0.0 | 3.5 | 9.6 | 18.6 | no |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint | 3.2 | 0.0 | 3.2 | 4.8 | 19.7 | no |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint | 41.8 | 12.2 | 54.0 | 14.3 | 40.8 | yes |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint | 2.4 | 43.6 | 46.0 | 19.2 | 29.5 | yes |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint | 2.7 | 0.0 | 2.7 | 20.8 | 29.3 | no |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 41.8 | 0.0 | 41.8 | 30.4 | 102.6 | yes |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint | 41.8 | 0.0 | 41.8 | 30.4 | 171.8 | yes |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint | 41.8 | 12.4 | 54.2 | 15.7 | 40.8 | yes |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint | 4.8 | 94.9 | 99.7 | 42.5 | 123.4 | yes |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint | 4.7 | 0.0 | 4.7 | 18.6 | 27.3 | no |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint | 4.0 | 0.0 | 4.0 | 23.1 | 69.8 | no |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint | 3.8 | 60.5 | 64.2 | 16.1 | 34.5 | yes |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint | 5.2 | 96.8 | 102.1 | 43.7 | 119.2 | yes |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint | 4.4 | 0.0 | 4.4 | 15.7 | 26.9 | no |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint | 4.4 | 0.0 | 4.4 | 20.8 | 71.2 | no |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint | 3.6 | 52.1 | 55.7 | 18.8 | 33.6 | yes |

51 of 63 constraint tables have their median error against the kit within the bound.

The 12 tables outside their bound all have a 5%-15% spread of 0: their check is "stay" (the
wrong value captured, or a glitch on the output), which does not depend on the pushout, so the
bound is the bisection resolution alone (3-5 ps) against kit medians of 5-37 ps. Why the kit
differs there (its own criterion for removal and latch hold) is not yet measured.
