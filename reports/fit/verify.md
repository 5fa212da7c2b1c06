# Fit against direct characterisation, corner tt

Fit: `FIT.json` (seven cells, docs/fit.md). Unseen points (8): (0.55 V, -40 C), (0.65 V, 10 C), (0.75 V, 150 C), (0.85 V, -20 C), (0.95 V, 40 C), (1.05 V, 85 C), (1.15 V, 110 C), (1.26 V, 135 C). Direct runs: `zetherm characterize` at each point on its own, read from a folder of them.

**FAIL**: worst |error| over 22736 delay and transition entries 10.17% (limit 5.00%); 0 of 0 constraint entries outside their bound.

Baselines, from the kit's shipped tables read at run time (`sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_typ_1p50V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib`, `sg13g2_stdcell_fast_1p32V_m40C.lib`): **k-factor derating** and **corner interpolation** (see `src/fit/derate.rs`).

## Delay and transition, per arc and table

| cell | arc | table | entries | ours: median | ours: worst | worst at | k-factor: median | k-factor: worst | corner interp.: median | corner interp.: worst |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | A->X combinational | cell_fall | 392 | 0.10% | 2.95% | 0.85 V -20 C [6][0] | 39.44% | 96.15% | 58.61% | 112.53% |
| sg13g2_buf_1 | A->X combinational | cell_rise | 392 | 0.06% | 0.94% | 0.95 V 40 C [6][0] | 34.49% | 93.64% | 54.44% | 108.58% |
| sg13g2_buf_1 | A->X combinational | fall_transition | 392 | 0.15% | 2.27% | 0.95 V 40 C [4][0] | 30.61% | 97.95% | 69.35% | 123.43% |
| sg13g2_buf_1 | A->X combinational | rise_transition | 392 | 0.05% | 2.52% | 1.05 V 85 C [6][0] | 27.38% | 96.24% | 33.56% | 170.72% |
| sg13g2_buf_4 | A->X combinational | cell_fall | 392 | 0.07% | 0.93% | 0.95 V 40 C [6][0] | 43.78% | 126.45% | 43.94% | 108.69% |
| sg13g2_buf_4 | A->X combinational | cell_rise | 392 | 0.09% | 0.60% | 0.95 V 40 C [6][0] | 33.50% | 91.58% | 49.71% | 131.43% |
| sg13g2_buf_4 | A->X combinational | fall_transition | 392 | 0.15% | 1.89% | 1.15 V 110 C [5][0] | 26.59% | 96.80% | 47.74% | 116.00% |
| sg13g2_buf_4 | A->X combinational | rise_transition | 392 | 0.08% | 2.36% | 1.15 V 110 C [5][0] | 28.26% | 94.31% | 34.01% | 133.60% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | 392 | 0.07% | 0.92% | 0.95 V 40 C [6][0] | 41.09% | 95.61% | 65.69% | 122.10% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | 392 | 0.06% | 0.61% | 0.95 V 40 C [6][0] | 42.67% | 93.61% | 56.87% | 103.03% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | 392 | 0.10% | 0.35% | 1.05 V 85 C [6][0] | 34.58% | 96.87% | 81.96% | 114.62% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | 392 | 0.02% | 0.50% | 0.75 V 150 C [5][0] | 36.70% | 94.42% | 55.53% | 102.04% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | 392 | 0.09% | 0.67% | 0.95 V 40 C [6][0] | 40.16% | 95.09% | 56.04% | 104.46% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | 392 | 0.08% | 1.11% | 0.95 V 40 C [6][0] | 40.56% | 94.07% | 62.57% | 123.82% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | 392 | 0.11% | 0.60% | 0.95 V 40 C [6][0] | 30.20% | 96.93% | 67.41% | 115.68% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | 392 | 0.03% | 0.49% | 1.15 V 110 C [6][0] | 33.22% | 96.00% | 62.43% | 117.76% |
| sg13g2_dfrbp_2 | RESET_B->Q clear | cell_fall | 392 | 0.10% | 0.73% | 0.85 V -20 C [0][0] | 40.16% | 95.82% | 51.78% | 102.98% |
| sg13g2_dfrbp_2 | RESET_B->Q clear | fall_transition | 392 | 0.07% | 0.42% | 0.75 V 150 C [2][0] | 32.30% | 96.89% | 70.48% | 115.30% |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | cell_rise | 392 | 0.11% | 0.86% | 0.85 V -20 C [0][0] | 38.03% | 95.05% | 46.96% | 97.04% |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | rise_transition | 392 | 0.04% | 1.04% | 0.95 V 40 C [4][0] | 33.87% | 97.66% | 54.86% | 101.26% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | 392 | 0.09% | 0.90% | 0.95 V 40 C [6][2] | 38.03% | 96.14% | 66.50% | 114.28% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | 392 | 0.05% | 0.76% | 0.95 V 40 C [6][0] | 38.58% | 93.85% | 53.80% | 100.33% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | fall_transition | 392 | 0.09% | 0.36% | 0.75 V 150 C [0][0] | 32.84% | 96.94% | 86.33% | 117.18% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | rise_transition | 392 | 0.04% | 0.69% | 0.75 V 150 C [6][0] | 27.28% | 94.73% | 45.22% | 99.86% |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall | 392 | 0.12% | 1.25% | 0.85 V -20 C [6][0] | 44.16% | 96.06% | 53.90% | 112.21% |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | fall_transition | 392 | 0.09% | 0.38% | 0.75 V 150 C [5][0] | 32.33% | 96.97% | 73.61% | 115.19% |
| sg13g2_inv_1 | A->Y combinational | cell_fall | 392 | 0.11% | 2.58% | 0.65 V 10 C [6][0] | 29.58% | 94.47% | 42.25% | 157.48% |
| sg13g2_inv_1 | A->Y combinational | cell_rise | 392 | 0.14% | 5.55% | 0.55 V -40 C [6][0] | 31.37% | 127.79% | 26.97% | 159.75% |
| sg13g2_inv_1 | A->Y combinational | fall_transition | 392 | 0.15% | 1.75% | 0.85 V -20 C [6][0] | 22.97% | 96.84% | 49.21% | 222.56% |
| sg13g2_inv_1 | A->Y combinational | rise_transition | 392 | 0.09% | 2.74% | 0.65 V 10 C [5][0] | 18.47% | 94.21% | 32.27% | 195.86% |
| sg13g2_mux2_1 | A0->X combinational | cell_fall | 392 | 0.09% | 1.26% | 0.95 V 40 C [6][0] | 32.69% | 96.02% | 50.12% | 108.47% |
| sg13g2_mux2_1 | A0->X combinational | cell_rise | 392 | 0.05% | 0.69% | 0.55 V -40 C [6][0] | 30.91% | 93.88% | 43.15% | 113.48% |
| sg13g2_mux2_1 | A0->X combinational | fall_transition | 392 | 0.13% | 1.46% | 1.05 V 85 C [5][0] | 30.52% | 98.15% | 67.96% | 122.83% |
| sg13g2_mux2_1 | A0->X combinational | rise_transition | 392 | 0.05% | 2.12% | 0.95 V 40 C [5][0] | 27.48% | 97.53% | 62.70% | 172.33% |
| sg13g2_mux2_1 | A1->X combinational | cell_fall | 392 | 0.09% | 1.26% | 0.95 V 40 C [6][0] | 32.89% | 96.02% | 50.70% | 108.43% |
| sg13g2_mux2_1 | A1->X combinational | cell_rise | 392 | 0.05% | 0.70% | 0.55 V -40 C [6][0] | 32.02% | 93.89% | 63.13% | 150.43% |
| sg13g2_mux2_1 | A1->X combinational | fall_transition | 392 | 0.13% | 1.31% | 0.65 V 10 C [4][0] | 30.43% | 98.18% | 68.03% | 121.33% |
| sg13g2_mux2_1 | A1->X combinational | rise_transition | 392 | 0.05% | 3.63% | 0.55 V -40 C [3][0] | 29.80% | 97.20% | 47.00% | 535.74% |
| sg13g2_mux2_1 | S->X combinational | cell_fall | 392 | 0.11% | 1.78% | 1.05 V 85 C [5][0] | 37.69% | 96.01% | 54.72% | 107.27% |
| sg13g2_mux2_1 | S->X combinational | cell_rise | 392 | 0.07% | 0.74% | 0.85 V -20 C [6][0] | 38.79% | 94.11% | 55.65% | 107.23% |
| sg13g2_mux2_1 | S->X combinational | fall_transition | 392 | 0.12% | 4.00% | 0.95 V 40 C [6][0] | 30.58% | 98.70% | 70.25% | 124.27% |
| sg13g2_mux2_1 | S->X combinational | rise_transition | 392 | 0.05% | 3.65% | 0.95 V 40 C [6][0] | 27.11% | 125.67% | 35.48% | 115.11% |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | cell_fall | 392 | 0.11% | 1.78% | 1.05 V 85 C [5][0] | 37.69% | 96.01% | 54.72% | 107.27% |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | cell_rise | 392 | 0.07% | 0.74% | 0.85 V -20 C [6][0] | 33.59% | 93.88% | 55.65% | 107.23% |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | fall_transition | 392 | 0.12% | 4.00% | 0.95 V 40 C [6][0] | 30.58% | 98.70% | 70.25% | 124.27% |
| sg13g2_mux2_1 | S->X combinational when (!A0 * A1) | rise_transition | 392 | 0.05% | 3.65% | 0.95 V 40 C [6][0] | 27.25% | 97.00% | 35.48% | 115.11% |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | cell_fall | 392 | 0.07% | 0.39% | 0.65 V 10 C [2][4] | 35.33% | 96.05% | 62.96% | 108.79% |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | cell_rise | 392 | 0.05% | 0.93% | 0.95 V 40 C [6][0] | 40.14% | 94.13% | 54.88% | 102.76% |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | fall_transition | 392 | 0.09% | 0.65% | 0.65 V 10 C [6][0] | 30.70% | 96.92% | 72.68% | 114.34% |
| sg13g2_mux2_1 | S->X combinational when (A0 * !A1) | rise_transition | 392 | 0.04% | 0.74% | 0.55 V -40 C [6][0] | 27.65% | 95.24% | 53.61% | 101.46% |
| sg13g2_nand2_1 | A->Y combinational | cell_fall | 392 | 0.09% | 3.18% | 0.65 V 10 C [6][0] | 29.91% | 96.21% | 51.30% | 138.75% |
| sg13g2_nand2_1 | A->Y combinational | cell_rise | 392 | 0.14% | 10.17% | 1.15 V 110 C [6][0] | 30.90% | 240.87% | 25.99% | 314.24% |
| sg13g2_nand2_1 | A->Y combinational | fall_transition | 392 | 0.15% | 1.80% | 0.65 V 10 C [4][0] | 25.26% | 97.27% | 54.39% | 185.12% |
| sg13g2_nand2_1 | A->Y combinational | rise_transition | 392 | 0.09% | 1.74% | 0.65 V 10 C [5][0] | 18.42% | 94.06% | 31.92% | 201.33% |
| sg13g2_nand2_1 | B->Y combinational | cell_fall | 392 | 0.10% | 2.45% | 1.05 V 85 C [6][0] | 31.93% | 96.28% | 48.61% | 121.42% |
| sg13g2_nand2_1 | B->Y combinational | cell_rise | 392 | 0.16% | 3.73% | 0.55 V -40 C [6][0] | 30.37% | 97.06% | 25.66% | 98.72% |
| sg13g2_nand2_1 | B->Y combinational | fall_transition | 392 | 0.12% | 3.23% | 0.65 V 10 C [6][0] | 25.15% | 97.27% | 60.92% | 260.14% |
| sg13g2_nand2_1 | B->Y combinational | rise_transition | 392 | 0.07% | 1.55% | 0.85 V -20 C [5][0] | 18.42% | 94.05% | 31.15% | 205.97% |

## Per point (delay and transition)

| point | ours: worst | k-factor: worst | k-factor: median | corner interp.: worst | corner interp.: median |
|---|---|---|---|---|---|
| .550 V -0040.0 C | 5.55% | 125.67% | 90.17% | 535.74% | 96.56% |
| .650 V +0010.0 C | 6.12% | 94.48% | 73.52% | 346.98% | 84.42% |
| .750 V +0150.0 C | 3.11% | 190.85% | 15.37% | 159.75% | 35.28% |
| .850 V -0020.0 C | 2.95% | 87.16% | 50.35% | 306.95% | 68.67% |
| .950 V +0040.0 C | 9.83% | 45.99% | 17.88% | 186.91% | 35.43% |
| 1.050 V +0085.0 C | 2.52% | 48.53% | 9.96% | 81.46% | 5.28% |
| 1.150 V +0110.0 C | 10.17% | 110.78% | 27.04% | 121.18% | 36.94% |
| 1.260 V +0135.0 C | 4.56% | 240.87% | 39.39% | 314.24% | 74.97% |

## Other numbers (reported, not judged)

| class | numbers | median |error| | worst |error| |
|---|---|---|---|
| capacitance | 336 | 0.22% | 4.09% |
| load axis | 128 | 0.00% | 0.00% |
| power | 11392 | 0.90% | 612.30% |
| slew axis | 4984 | 0.06% | 0.59% |

## Our training libraries at the kit's corners, against the kit

| library | entries | median |error| | worst |error| |
|---|---|---|---|
| sg13g2_zetherm_tt_1p20V_25C | 2842 | 2.13% | 36.02% |

## Histograms

- [fit vs direct, corner tt: delay and transition, 22736 entries](plots/fit_vs_direct_tt.svg) ([PNG](plots/fit_vs_direct_tt.png))
- [fit vs direct, sg13g2_buf_1 A->X combinational (tt)](plots/fit_vs_direct_tt_sg13g2_buf_1_a_x_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_buf_1_a_x_combinational.png))
- [fit vs direct, sg13g2_buf_4 A->X combinational (tt)](plots/fit_vs_direct_tt_sg13g2_buf_4_a_x_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_buf_4_a_x_combinational.png))
- [fit vs direct, sg13g2_dfrbp_2 CLK->Q rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_rising_edge.png))
- [fit vs direct, sg13g2_dfrbp_2 CLK->Q_N rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_n_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_n_rising_edge.png))
- [fit vs direct, sg13g2_dfrbp_2 RESET_B->Q clear (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_clear.png))
- [fit vs direct, sg13g2_dfrbp_2 RESET_B->Q_N preset (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_n_preset.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_n_preset.png))
- [fit vs direct, sg13g2_dfrbpq_1 CLK->Q rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_clk_q_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_clk_q_rising_edge.png))
- [fit vs direct, sg13g2_dfrbpq_1 RESET_B->Q clear (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_reset_b_q_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_reset_b_q_clear.png))
- [fit vs direct, sg13g2_inv_1 A->Y combinational (tt)](plots/fit_vs_direct_tt_sg13g2_inv_1_a_y_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_inv_1_a_y_combinational.png))
- [fit vs direct, sg13g2_mux2_1 A0->X combinational (tt)](plots/fit_vs_direct_tt_sg13g2_mux2_1_a0_x_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_mux2_1_a0_x_combinational.png))
- [fit vs direct, sg13g2_mux2_1 A1->X combinational (tt)](plots/fit_vs_direct_tt_sg13g2_mux2_1_a1_x_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_mux2_1_a1_x_combinational.png))
- [fit vs direct, sg13g2_mux2_1 S->X combinational (tt)](plots/fit_vs_direct_tt_sg13g2_mux2_1_s_x_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_mux2_1_s_x_combinational.png))
- [fit vs direct, sg13g2_mux2_1 S->X combinational when (!A0 * A1) (tt)](plots/fit_vs_direct_tt_sg13g2_mux2_1_s_x_combinational_when_a0_a1.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_mux2_1_s_x_combinational_when_a0_a1.png))
- [fit vs direct, sg13g2_mux2_1 S->X combinational when (A0 * !A1) (tt)](plots/fit_vs_direct_tt_sg13g2_mux2_1_s_x_combinational_when_a0_a1.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_mux2_1_s_x_combinational_when_a0_a1.png))
- [fit vs direct, sg13g2_nand2_1 A->Y combinational (tt)](plots/fit_vs_direct_tt_sg13g2_nand2_1_a_y_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_nand2_1_a_y_combinational.png))
- [fit vs direct, sg13g2_nand2_1 B->Y combinational (tt)](plots/fit_vs_direct_tt_sg13g2_nand2_1_b_y_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_nand2_1_b_y_combinational.png))
- [k-factor derating vs direct, corner tt](plots/kfactor_vs_direct_tt.svg) ([PNG](plots/kfactor_vs_direct_tt.png))
- [corner interpolation vs direct, corner tt](plots/corners_vs_direct_tt.svg) ([PNG](plots/corners_vs_direct_tt.png))
- [sg13g2_zetherm_tt_1p20V_25C vs the kit, delay and transition](plots/kit_sg13g2_zetherm_tt_1p20v_25c.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c.png))
- [sg13g2_buf_1 A->X combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_buf_1_a_x_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_buf_1_a_x_combinational.png))
- [sg13g2_buf_4 A->X combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_buf_4_a_x_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_buf_4_a_x_combinational.png))
- [sg13g2_dfrbp_2 CLK->Q rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_rising_edge.png))
- [sg13g2_dfrbp_2 CLK->Q_N rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_n_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_n_rising_edge.png))
- [sg13g2_dfrbp_2 RESET_B->Q clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_clear.png))
- [sg13g2_dfrbp_2 RESET_B->Q_N preset vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_n_preset.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_n_preset.png))
- [sg13g2_dfrbpq_1 CLK->Q rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_clk_q_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_clk_q_rising_edge.png))
- [sg13g2_dfrbpq_1 RESET_B->Q clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_reset_b_q_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_reset_b_q_clear.png))
- [sg13g2_inv_1 A->Y combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_inv_1_a_y_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_inv_1_a_y_combinational.png))
- [sg13g2_mux2_1 A0->X combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_a0_x_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_a0_x_combinational.png))
- [sg13g2_mux2_1 A1->X combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_a1_x_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_a1_x_combinational.png))
- [sg13g2_mux2_1 S->X combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_s_x_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_s_x_combinational.png))
- [sg13g2_mux2_1 S->X combinational when (!A0 * A1) vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_s_x_combinational_when_a0_a1.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_s_x_combinational_when_a0_a1.png))
- [sg13g2_mux2_1 S->X combinational when (A0 * !A1) vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_s_x_combinational_when_a0_a1.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_mux2_1_s_x_combinational_when_a0_a1.png))
- [sg13g2_nand2_1 A->Y combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_nand2_1_a_y_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_nand2_1_a_y_combinational.png))
- [sg13g2_nand2_1 B->Y combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_nand2_1_b_y_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_nand2_1_b_y_combinational.png))
