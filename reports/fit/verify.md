# Fit against direct characterisation, corner tt

Histograms: only the first (all delay and transition entries) is committed, as `fit_vs_direct_tt.svg`; `zetherm verify` writes the others under `plots/`.

Fit: `work/fit6/fit65d3/FIT.json`. Unseen points (8): (0.55 V, -40 C), (0.65 V, 10 C), (0.75 V, 150 C), (0.85 V, -20 C), (0.95 V, 40 C), (1.05 V, 85 C), (1.15 V, 110 C), (1.26 V, 135 C). Direct runs: `zetherm characterize` at each point on its own, read from `work/fit6/direct2`.

**PASS**: worst |error| over 25872 delay and transition entries 4.15% (limit 5.00%).

Baselines, from the kit's shipped tables read at run time (`sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_typ_1p50V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib`, `sg13g2_stdcell_fast_1p32V_m40C.lib`): **k-factor derating** and **corner interpolation** (see `src/fit/derate.rs`).

## Delay and transition, per arc and table

| cell | arc | table | entries | ours: median | ours: worst | worst at | k-factor: median | k-factor: worst | corner interp.: median | corner interp.: worst |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | 392 | 0.07% | 0.91% | 0.95 V 40 C [6][0] | 41.09% | 95.61% | 65.69% | 122.10% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | 392 | 0.06% | 0.61% | 0.95 V 40 C [6][0] | 42.67% | 93.61% | 56.87% | 103.03% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | 392 | 0.11% | 0.38% | 0.85 V -20 C [4][0] | 34.60% | 96.87% | 81.96% | 114.62% |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | 392 | 0.02% | 0.52% | 0.75 V 150 C [5][0] | 36.65% | 94.42% | 55.53% | 102.04% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | 392 | 0.09% | 0.67% | 0.95 V 40 C [6][0] | 40.16% | 95.09% | 56.04% | 104.47% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | 392 | 0.08% | 1.09% | 0.95 V 40 C [6][0] | 40.55% | 94.07% | 62.57% | 123.83% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | 392 | 0.11% | 0.76% | 0.95 V 40 C [6][0] | 30.20% | 96.93% | 67.42% | 115.66% |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | 392 | 0.03% | 0.45% | 1.15 V 110 C [6][0] | 33.22% | 96.00% | 62.39% | 117.49% |
| sg13g2_dfrbp_2 | RESET_B->Q clear | cell_fall | 392 | 0.11% | 0.74% | 0.85 V -20 C [0][0] | 40.16% | 95.82% | 51.78% | 102.98% |
| sg13g2_dfrbp_2 | RESET_B->Q clear | fall_transition | 392 | 0.09% | 0.37% | 0.75 V 150 C [3][0] | 32.30% | 96.89% | 70.48% | 115.30% |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | cell_rise | 392 | 0.11% | 0.86% | 0.85 V -20 C [0][0] | 38.02% | 95.05% | 46.96% | 97.04% |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | rise_transition | 392 | 0.04% | 0.95% | 0.95 V 40 C [3][0] | 33.87% | 97.66% | 54.87% | 101.26% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | 392 | 0.10% | 0.90% | 0.95 V 40 C [6][2] | 38.02% | 96.14% | 66.50% | 114.28% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | 392 | 0.05% | 0.76% | 0.95 V 40 C [6][0] | 38.57% | 93.85% | 53.80% | 100.33% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | fall_transition | 392 | 0.11% | 0.38% | 0.75 V 150 C [0][0] | 32.84% | 96.94% | 86.35% | 117.17% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | rise_transition | 392 | 0.04% | 0.37% | 0.85 V -20 C [6][0] | 27.24% | 94.73% | 45.20% | 99.86% |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall | 392 | 0.12% | 4.03% | 0.65 V 10 C [0][2] | 44.16% | 96.06% | 53.91% | 112.20% |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | fall_transition | 392 | 0.10% | 0.36% | 0.75 V 150 C [2][0] | 32.28% | 96.97% | 73.72% | 115.19% |
| sg13g2_dlhq_1 | D->Q combinational | cell_fall | 392 | 0.11% | 1.03% | 0.95 V 40 C [6][5] | 40.13% | 96.22% | 61.50% | 111.20% |
| sg13g2_dlhq_1 | D->Q combinational | cell_rise | 392 | 0.05% | 0.39% | 1.05 V 85 C [6][0] | 38.15% | 93.92% | 55.96% | 104.82% |
| sg13g2_dlhq_1 | D->Q combinational | fall_transition | 392 | 0.10% | 0.34% | 0.75 V 150 C [6][0] | 32.64% | 97.03% | 78.43% | 115.03% |
| sg13g2_dlhq_1 | D->Q combinational | rise_transition | 392 | 0.04% | 0.32% | 1.15 V 110 C [4][0] | 29.27% | 94.60% | 51.80% | 99.35% |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | 392 | 0.09% | 0.90% | 0.95 V 40 C [6][3] | 39.54% | 96.19% | 68.25% | 121.28% |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | 392 | 0.05% | 1.02% | 0.95 V 40 C [6][0] | 39.59% | 93.90% | 55.51% | 101.40% |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | 392 | 0.09% | 0.26% | 1.15 V 110 C [2][1] | 32.74% | 96.99% | 79.23% | 115.31% |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | 392 | 0.04% | 0.65% | 0.55 V -40 C [6][0] | 27.22% | 94.74% | 56.10% | 121.95% |
| sg13g2_dllrq_1 | D->Q combinational | cell_fall | 392 | 0.11% | 1.02% | 0.95 V 40 C [6][5] | 39.34% | 96.24% | 63.90% | 110.62% |
| sg13g2_dllrq_1 | D->Q combinational | cell_rise | 392 | 0.06% | 0.43% | 1.05 V 85 C [6][0] | 35.33% | 94.13% | 58.60% | 102.27% |
| sg13g2_dllrq_1 | D->Q combinational | fall_transition | 392 | 0.06% | 0.36% | 0.95 V 40 C [6][0] | 32.85% | 97.01% | 82.93% | 115.02% |
| sg13g2_dllrq_1 | D->Q combinational | rise_transition | 392 | 0.04% | 0.25% | 1.26 V 135 C [3][0] | 32.57% | 95.00% | 53.72% | 100.13% |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall | 392 | 0.10% | 0.76% | 0.95 V 40 C [6][0] | 36.95% | 96.12% | 58.15% | 110.58% |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise | 392 | 0.06% | 0.82% | 0.95 V 40 C [6][0] | 41.33% | 94.15% | 53.97% | 99.28% |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | fall_transition | 392 | 0.09% | 0.32% | 0.75 V 150 C [0][0] | 31.54% | 96.97% | 75.82% | 114.98% |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | rise_transition | 392 | 0.04% | 0.32% | 0.55 V -40 C [5][0] | 32.60% | 95.23% | 56.64% | 101.75% |
| sg13g2_dllrq_1 | RESET_B->Q clear | cell_fall | 392 | 0.08% | 0.90% | 0.85 V -20 C [6][0] | 35.89% | 96.04% | 53.00% | 110.15% |
| sg13g2_dllrq_1 | RESET_B->Q clear | fall_transition | 392 | 0.11% | 3.21% | 0.95 V 40 C [5][0] | 31.12% | 98.08% | 70.23% | 123.87% |
| sg13g2_dllrq_1 | RESET_B->Q preset | cell_rise | 392 | 0.07% | 0.90% | 0.85 V -20 C [6][0] | 33.98% | 93.87% | 49.07% | 114.53% |
| sg13g2_dllrq_1 | RESET_B->Q preset | rise_transition | 392 | 0.05% | 3.67% | 0.95 V 40 C [6][0] | 27.22% | 97.88% | 35.31% | 118.41% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall | 392 | 0.11% | 0.83% | 0.95 V 40 C [6][1] | 36.77% | 96.10% | 65.72% | 112.52% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise | 392 | 0.05% | 0.73% | 0.95 V 40 C [6][0] | 41.73% | 94.27% | 60.36% | 110.04% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | fall_transition | 392 | 0.06% | 0.35% | 1.15 V 110 C [1][0] | 31.28% | 96.97% | 81.28% | 114.78% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | rise_transition | 392 | 0.03% | 0.38% | 0.95 V 40 C [5][0] | 30.10% | 94.52% | 54.43% | 99.72% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_fall | 392 | 0.10% | 0.83% | 0.95 V 40 C [6][1] | 36.78% | 96.10% | 65.73% | 112.53% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_rise | 392 | 0.06% | 0.73% | 0.95 V 40 C [6][0] | 41.73% | 94.27% | 60.36% | 110.04% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | fall_transition | 392 | 0.11% | 0.34% | 0.85 V -20 C [5][0] | 31.27% | 96.97% | 81.25% | 114.78% |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | rise_transition | 392 | 0.03% | 0.42% | 0.75 V 150 C [4][0] | 30.18% | 94.52% | 54.47% | 99.72% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall | 392 | 0.08% | 0.83% | 0.95 V 40 C [6][1] | 40.52% | 95.96% | 64.98% | 112.42% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise | 392 | 0.06% | 0.73% | 0.95 V 40 C [6][0] | 38.21% | 94.19% | 58.12% | 107.37% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | fall_transition | 392 | 0.09% | 0.40% | 0.85 V -20 C [6][0] | 32.99% | 96.91% | 77.62% | 114.10% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | rise_transition | 392 | 0.03% | 0.38% | 1.05 V 85 C [3][0] | 30.56% | 95.65% | 58.80% | 101.66% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_fall | 392 | 0.08% | 0.83% | 0.95 V 40 C [6][1] | 40.52% | 95.96% | 64.98% | 112.41% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_rise | 392 | 0.06% | 0.73% | 0.95 V 40 C [6][0] | 38.21% | 94.20% | 58.12% | 107.37% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | fall_transition | 392 | 0.09% | 0.39% | 0.85 V -20 C [2][0] | 32.99% | 96.91% | 77.62% | 114.10% |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | rise_transition | 392 | 0.03% | 0.46% | 0.75 V 150 C [6][0] | 30.58% | 95.65% | 58.85% | 101.66% |
| sg13g2_sdfbbp_1 | RESET_B->Q clear | cell_fall | 392 | 0.08% | 0.57% | 0.65 V 10 C [0][0] | 42.11% | 96.01% | 55.51% | 112.55% |
| sg13g2_sdfbbp_1 | RESET_B->Q clear | fall_transition | 392 | 0.10% | 0.30% | 0.75 V 150 C [5][0] | 30.95% | 96.95% | 71.97% | 115.79% |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset | cell_rise | 392 | 0.06% | 0.36% | 0.85 V -20 C [6][0] | 43.41% | 94.00% | 46.18% | 107.65% |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset | rise_transition | 392 | 0.03% | 1.24% | 0.85 V -20 C [6][0] | 28.02% | 95.41% | 53.60% | 101.34% |
| sg13g2_sdfbbp_1 | SET_B->Q preset | cell_rise | 392 | 0.04% | 0.53% | 1.15 V 110 C [6][0] | 38.86% | 93.52% | 38.00% | 95.91% |
| sg13g2_sdfbbp_1 | SET_B->Q preset | rise_transition | 392 | 0.03% | 2.35% | 1.15 V 110 C [6][0] | 27.25% | 94.49% | 34.90% | 125.86% |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear | cell_fall | 392 | 0.08% | 0.56% | 1.05 V 85 C [6][0] | 38.24% | 95.82% | 45.68% | 109.75% |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear | fall_transition | 392 | 0.11% | 2.08% | 0.95 V 40 C [6][0] | 30.56% | 96.91% | 68.15% | 115.48% |
| sg13g2_slgcp_1 | CLK->GCLK combinational | cell_fall | 392 | 0.10% | 0.92% | 0.85 V -20 C [6][0] | 36.08% | 96.07% | 53.91% | 110.58% |
| sg13g2_slgcp_1 | CLK->GCLK combinational | cell_rise | 392 | 0.08% | 0.85% | 0.95 V 40 C [6][0] | 32.89% | 93.89% | 53.49% | 119.43% |
| sg13g2_slgcp_1 | CLK->GCLK combinational | fall_transition | 392 | 0.11% | 2.24% | 0.95 V 40 C [5][0] | 30.90% | 97.71% | 70.00% | 123.16% |
| sg13g2_slgcp_1 | CLK->GCLK combinational | rise_transition | 392 | 0.05% | 4.15% | 0.65 V 10 C [6][0] | 26.88% | 99.04% | 36.60% | 134.85% |

## Per point (delay and transition)

| point | ours: worst | k-factor: worst | k-factor: median | corner interp.: worst | corner interp.: median |
|---|---|---|---|---|---|
| .550 V -0040.0 C | 3.35% | 99.04% | 94.10% | 134.85% | 97.75% |
| .650 V +0010.0 C | 4.15% | 87.28% | 75.59% | 121.02% | 87.50% |
| .750 V +0150.0 C | 1.85% | 55.33% | 15.76% | 75.61% | 38.33% |
| .850 V -0020.0 C | 2.25% | 68.83% | 51.32% | 123.87% | 74.35% |
| .950 V +0040.0 C | 3.76% | 45.97% | 17.95% | 76.67% | 39.48% |
| 1.050 V +0085.0 C | 2.76% | 48.53% | 10.21% | 48.23% | 4.24% |
| 1.150 V +0110.0 C | 2.58% | 70.50% | 27.59% | 67.55% | 40.83% |
| 1.260 V +0135.0 C | 0.79% | 82.53% | 40.23% | 123.83% | 85.24% |

## Other numbers (reported, not judged)

| class | numbers | median |error| | worst |error| |
|---|---|---|---|
| capacitance | 480 | 0.23% | 5.30% |
| load axis | 128 | 0.00% | 0.00% |
| power | 12992 | 0.69% | 52.14% |
| slew axis | 5704 | 0.03% | 0.10% |

## Our training libraries at the kit's corners, against the kit

| library | entries | median |error| | worst |error| |
|---|---|---|---|
| sg13g2_zetherm_tt_1p20V_25C | 3234 | 2.03% | 36.02% |

## Histograms

- [fit vs direct, corner tt: delay and transition, 25872 entries](fit_vs_direct_tt.svg) ([PNG](plots/fit_vs_direct_tt.png))
- [fit vs direct, sg13g2_dfrbp_2 CLK->Q rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_rising_edge.png))
- [fit vs direct, sg13g2_dfrbp_2 CLK->Q_N rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_n_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_clk_q_n_rising_edge.png))
- [fit vs direct, sg13g2_dfrbp_2 RESET_B->Q clear (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_clear.png))
- [fit vs direct, sg13g2_dfrbp_2 RESET_B->Q_N preset (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_n_preset.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbp_2_reset_b_q_n_preset.png))
- [fit vs direct, sg13g2_dfrbpq_1 CLK->Q rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_clk_q_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_clk_q_rising_edge.png))
- [fit vs direct, sg13g2_dfrbpq_1 RESET_B->Q clear (tt)](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_reset_b_q_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dfrbpq_1_reset_b_q_clear.png))
- [fit vs direct, sg13g2_dlhq_1 D->Q combinational (tt)](plots/fit_vs_direct_tt_sg13g2_dlhq_1_d_q_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dlhq_1_d_q_combinational.png))
- [fit vs direct, sg13g2_dlhq_1 GATE->Q rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dlhq_1_gate_q_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dlhq_1_gate_q_rising_edge.png))
- [fit vs direct, sg13g2_dllrq_1 D->Q combinational (tt)](plots/fit_vs_direct_tt_sg13g2_dllrq_1_d_q_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dllrq_1_d_q_combinational.png))
- [fit vs direct, sg13g2_dllrq_1 GATE_N->Q falling_edge (tt)](plots/fit_vs_direct_tt_sg13g2_dllrq_1_gate_n_q_falling_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dllrq_1_gate_n_q_falling_edge.png))
- [fit vs direct, sg13g2_dllrq_1 RESET_B->Q clear (tt)](plots/fit_vs_direct_tt_sg13g2_dllrq_1_reset_b_q_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dllrq_1_reset_b_q_clear.png))
- [fit vs direct, sg13g2_dllrq_1 RESET_B->Q preset (tt)](plots/fit_vs_direct_tt_sg13g2_dllrq_1_reset_b_q_preset.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_dllrq_1_reset_b_q_preset.png))
- [fit vs direct, sg13g2_sdfbbp_1 CLK->Q rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_rising_edge.png))
- [fit vs direct, sg13g2_sdfbbp_1 CLK->Q rising_edge when SCE (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_rising_edge_when_sce.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_rising_edge_when_sce.png))
- [fit vs direct, sg13g2_sdfbbp_1 CLK->Q_N rising_edge (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_n_rising_edge.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_n_rising_edge.png))
- [fit vs direct, sg13g2_sdfbbp_1 CLK->Q_N rising_edge when SCE (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_n_rising_edge_when_sce.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_clk_q_n_rising_edge_when_sce.png))
- [fit vs direct, sg13g2_sdfbbp_1 RESET_B->Q clear (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_reset_b_q_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_reset_b_q_clear.png))
- [fit vs direct, sg13g2_sdfbbp_1 RESET_B->Q_N preset (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_reset_b_q_n_preset.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_reset_b_q_n_preset.png))
- [fit vs direct, sg13g2_sdfbbp_1 SET_B->Q preset (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_set_b_q_preset.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_set_b_q_preset.png))
- [fit vs direct, sg13g2_sdfbbp_1 SET_B->Q_N clear (tt)](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_set_b_q_n_clear.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_sdfbbp_1_set_b_q_n_clear.png))
- [fit vs direct, sg13g2_slgcp_1 CLK->GCLK combinational (tt)](plots/fit_vs_direct_tt_sg13g2_slgcp_1_clk_gclk_combinational.svg) ([PNG](plots/fit_vs_direct_tt_sg13g2_slgcp_1_clk_gclk_combinational.png))
- [k-factor derating vs direct, corner tt](plots/kfactor_vs_direct_tt.svg) ([PNG](plots/kfactor_vs_direct_tt.png))
- [corner interpolation vs direct, corner tt](plots/corners_vs_direct_tt.svg) ([PNG](plots/corners_vs_direct_tt.png))
- [sg13g2_zetherm_tt_1p20V_25C vs the kit, delay and transition](plots/kit_sg13g2_zetherm_tt_1p20v_25c.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c.png))
- [sg13g2_dfrbp_2 CLK->Q rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_rising_edge.png))
- [sg13g2_dfrbp_2 CLK->Q_N rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_n_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_clk_q_n_rising_edge.png))
- [sg13g2_dfrbp_2 RESET_B->Q clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_clear.png))
- [sg13g2_dfrbp_2 RESET_B->Q_N preset vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_n_preset.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbp_2_reset_b_q_n_preset.png))
- [sg13g2_dfrbpq_1 CLK->Q rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_clk_q_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_clk_q_rising_edge.png))
- [sg13g2_dfrbpq_1 RESET_B->Q clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_reset_b_q_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dfrbpq_1_reset_b_q_clear.png))
- [sg13g2_dlhq_1 D->Q combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dlhq_1_d_q_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dlhq_1_d_q_combinational.png))
- [sg13g2_dlhq_1 GATE->Q rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dlhq_1_gate_q_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dlhq_1_gate_q_rising_edge.png))
- [sg13g2_dllrq_1 D->Q combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_d_q_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_d_q_combinational.png))
- [sg13g2_dllrq_1 GATE_N->Q falling_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_gate_n_q_falling_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_gate_n_q_falling_edge.png))
- [sg13g2_dllrq_1 RESET_B->Q clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_reset_b_q_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_reset_b_q_clear.png))
- [sg13g2_dllrq_1 RESET_B->Q preset vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_reset_b_q_preset.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_dllrq_1_reset_b_q_preset.png))
- [sg13g2_sdfbbp_1 CLK->Q rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_rising_edge.png))
- [sg13g2_sdfbbp_1 CLK->Q rising_edge when SCE vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_rising_edge_when_sce.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_rising_edge_when_sce.png))
- [sg13g2_sdfbbp_1 CLK->Q_N rising_edge vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_n_rising_edge.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_n_rising_edge.png))
- [sg13g2_sdfbbp_1 CLK->Q_N rising_edge when SCE vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_n_rising_edge_when_sce.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_clk_q_n_rising_edge_when_sce.png))
- [sg13g2_sdfbbp_1 RESET_B->Q clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_reset_b_q_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_reset_b_q_clear.png))
- [sg13g2_sdfbbp_1 RESET_B->Q_N preset vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_reset_b_q_n_preset.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_reset_b_q_n_preset.png))
- [sg13g2_sdfbbp_1 SET_B->Q preset vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_set_b_q_preset.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_set_b_q_preset.png))
- [sg13g2_sdfbbp_1 SET_B->Q_N clear vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_set_b_q_n_clear.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_sdfbbp_1_set_b_q_n_clear.png))
- [sg13g2_slgcp_1 CLK->GCLK combinational vs the kit (sg13g2_zetherm_tt_1p20V_25C)](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_slgcp_1_clk_gclk_combinational.svg) ([PNG](plots/kit_sg13g2_zetherm_tt_1p20v_25c_sg13g2_slgcp_1_clk_gclk_combinational.png))
