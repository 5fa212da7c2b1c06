# Fit against direct characterisation, corner tt

Fit: `out/fit/FIT.json (not committed)`. Unseen points (8): (0.55 V, -40 C), (0.65 V, 10 C), (0.75 V, 150 C), (0.85 V, -20 C), (0.95 V, 40 C), (1.05 V, 85 C), (1.15 V, 110 C), (1.26 V, 135 C). Direct runs: `zetherm characterize` at each point on its own, read from `out/verify_pre`.

**FAIL**: worst |error| over 2352 delay and transition entries 4.09% (limit 5.00%).

Baselines, from the kit's shipped tables read at run time (`sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_typ_1p50V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib`, `sg13g2_stdcell_fast_1p32V_m40C.lib`): **k-factor derating** and **corner interpolation** (see `src/fit/derate.rs`).

## Delay and transition, per arc and table

| cell | arc | table | entries | ours: median | ours: worst | worst at | k-factor: median | k-factor: worst | corner interp.: median | corner interp.: worst |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_fall | 392 | 0.34% | 1.97% | 0.55 V -40 C [2][4] | 37.92% | 96.14% | 66.50% | 114.26% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | cell_rise | 392 | 0.33% | 4.09% | 0.55 V -40 C [6][0] | 38.53% | 93.85% | 53.75% | 100.18% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | fall_transition | 392 | 0.46% | 1.35% | 0.55 V -40 C [6][0] | 32.85% | 96.94% | 86.35% | 117.19% |
| sg13g2_dfrbpq_1 | CLK->Q rising_edge | rise_transition | 392 | 0.31% | 1.63% | 0.55 V -40 C [4][0] | 27.19% | 94.74% | 45.34% | 99.86% |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | cell_fall | 392 | 0.24% | 2.19% | 0.85 V -20 C [0][0] | 44.16% | 96.06% | 53.97% | 112.26% |
| sg13g2_dfrbpq_1 | RESET_B->Q clear | fall_transition | 392 | 0.46% | 1.27% | 0.55 V -40 C [2][2] | 32.33% | 96.97% | 73.62% | 115.19% |

## Per point (delay and transition)

| point | ours: worst | k-factor: worst | k-factor: median | corner interp.: worst | corner interp.: median |
|---|---|---|---|---|---|
| .550 V -0040.0 C | 4.09% | 96.97% | 94.24% | 108.70% | 98.56% |
| .650 V +0010.0 C | 2.17% | 82.78% | 75.60% | 108.15% | 90.90% |
| .750 V +0150.0 C | 1.45% | 45.74% | 18.09% | 68.67% | 44.16% |
| .850 V -0020.0 C | 2.28% | 58.63% | 52.18% | 116.06% | 80.42% |
| .950 V +0040.0 C | 1.54% | 26.06% | 18.43% | 72.82% | 43.92% |
| 1.050 V +0085.0 C | 1.80% | 48.58% | 9.85% | 48.27% | 5.17% |
| 1.150 V +0110.0 C | 1.02% | 70.58% | 27.52% | 67.64% | 44.89% |
| 1.260 V +0135.0 C | 1.41% | 82.61% | 39.98% | 117.19% | 96.25% |

## Constraints (absolute error, ps)

A constraint entry passes when |fit - direct| is at most the larger of 5% of the direct value and twice the deck's bisection resolution at that point (`templates/constraint.sp` closes the bracket at max(1 ps x d/100 ps, 1% of the value), d the point's clock-to-output delay; the direct run and each training run carry up to one resolution each, so two is what a perfect fit can still show).

| cell | arc | table | entries | worst |error| | its bound | failing entries | k-factor: worst | corner interp.: worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 1168.82 ps | 4304.17 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | 1115.14 ps | 4304.17 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint | 128 | 834.52 ps | 608.38 ps | 19 | 22462.0 ps | 150704.7 ps |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | 128 | 2799.98 ps | 647.54 ps | 37 | 171268.9 ps | 352457.7 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint | 128 | 1016.31 ps | 1863.27 ps | 9 | 27408.1 ps | 28265.1 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint | 128 | 879.83 ps | 1386.41 ps | 11 | 46597.7 ps | 164451.3 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | 1925.58 ps | 1086.63 ps | 10 | 33815.8 ps | 262958.2 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | 644.84 ps | 601.47 ps | 13 | 89758.7 ps | 182960.4 ps |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | 39.07 ps | 140.70 ps | 0 | n/a | n/a |

## Other numbers (reported, not judged)

| class | numbers | median |error| | worst |error| |
|---|---|---|---|
| capacitance | 72 | 0.28% | 5.30% |
| leakage | 104 | 5.96% | 14.02% |
| load axis | 16 | 0.00% | 0.00% |
| power | 1184 | 1.01% | 17.69% |
| slew axis | 816 | 0.31% | 0.78% |

## Our training libraries at the kit's corners, against the kit

| library | entries | median |error| | worst |error| |
|---|---|---|---|
| sg13g2_zetherm_tt_1p20V_25C | 294 | 1.79% | 23.29% |

## Histograms

Committed example: [fit vs direct, corner tt, every delay and transition entry](fit_vs_direct_tt.svg). `zetherm verify` writes the
rest beside its report (per arc, per corner, the two baselines, and the kit comparison; PNG and SVG each).
