# Fit against direct characterisation, corner tt

Fit: `out/cfit/FIT.json`. Unseen points (8): (0.55 V, -40 C), (0.65 V, 10 C), (0.75 V, 150 C), (0.85 V, -20 C), (0.95 V, 40 C), (1.05 V, 85 C), (1.15 V, 110 C), (1.26 V, 135 C). Direct runs: `zetherm characterize` at each point on its own, read from `out/cdirect`.

**FAIL**: no delay or transition entries compared (a constraints-only fit); 19 of 6624 constraint entries outside their bound.

Baselines, from the kit's shipped tables read at run time (`sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_typ_1p50V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib`, `sg13g2_stdcell_fast_1p32V_m40C.lib`): **k-factor derating** and **corner interpolation** (see `src/fit/derate.rs`).

## Delay and transition, per arc and table

| cell | arc | table | entries | ours: median | ours: worst | worst at | k-factor: median | k-factor: worst | corner interp.: median | corner interp.: worst |
|---|---|---|---|---|---|---|---|---|---|---|

## Per point (delay and transition)

| point | ours: worst | k-factor: worst | k-factor: median | corner interp.: worst | corner interp.: median |
|---|---|---|---|---|---|

## Constraints (absolute error, ps)

A constraint entry passes when |fit - direct| is at most the largest of 5% of the direct value, twice the deck's bisection resolution at that point (`templates/constraint.sp` closes the bracket at max(1 ps x d/100 ps, 1% of the value), d the point's clock-to-output delay; the direct run and each training run carry up to one resolution each), and 5% of the cell's clock-to-output delay at the point when the direct run holds it (a setup or hold error of e ps moves a path's slack as a clock-to-output error of e ps does, and those are held to 5%; see docs/fit.md).

| cell | arc | table | entries | worst |error| | its bound | failing entries | k-factor: worst | corner interp.: worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint | 32 | 32.10 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint | 32 | 3.51 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint | 128 | 206.70 ps | 1123.01 ps | 0 | 23552.8 ps | 101507.5 ps |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | 128 | -2454.81 ps | 951.67 ps | 8 | 21946.2 ps | 220362.1 ps |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint | 128 | 155.95 ps | 645.72 ps | 0 | 45943.0 ps | 189730.0 ps |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint | 128 | -223.67 ps | 645.72 ps | 0 | 31214.2 ps | 169212.0 ps |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -93.09 ps | 645.72 ps | 0 | 31384.5 ps | 75249.5 ps |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint | 128 | -552.66 ps | 645.72 ps | 0 | 29796.5 ps | 59380.1 ps |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | 20.49 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | -18.03 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | -5.81 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint | 128 | 192.36 ps | 1430.78 ps | 0 | 22192.6 ps | 150748.3 ps |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | 128 | 2716.69 ps | 707.49 ps | 5 | 171531.0 ps | 352887.8 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint | 128 | 98.44 ps | 1190.60 ps | 0 | 27426.6 ps | 28217.7 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint | 128 | -300.35 ps | 1670.92 ps | 0 | 46544.6 ps | 164445.2 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -118.03 ps | 655.24 ps | 0 | 33763.0 ps | 262935.1 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | -244.13 ps | 1000.48 ps | 0 | 91804.0 ps | 182635.5 ps |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -12.75 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint | 128 | -337.29 ps | 1422.88 ps | 0 | 25535.1 ps | 124671.1 ps |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint | 128 | 173.69 ps | 642.29 ps | 0 | 25692.2 ps | 129044.7 ps |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint | 128 | -231.56 ps | 1134.90 ps | 0 | 27666.4 ps | 50568.8 ps |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | 128 | -18361.00 ps | 20535.00 ps | 0 | 59849.6 ps | 95621.7 ps |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint | 32 | 24.12 ps | 642.29 ps | 0 | n/a | n/a |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint | 128 | 152.48 ps | 804.50 ps | 0 | 52821.5 ps | 250200.3 ps |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | 128 | 354.50 ps | 735.38 ps | 3 | 24803.9 ps | 85239.9 ps |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | 128 | -5409.76 ps | 1771.53 ps | 3 | 51016.4 ps | 110157.8 ps |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint | 128 | 129.84 ps | 897.64 ps | 0 | 28095.9 ps | 161006.9 ps |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint | 32 | 29.28 ps | 735.38 ps | 0 | n/a | n/a |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint | 128 | 437.49 ps | 735.38 ps | 0 | 22412.9 ps | 28576.5 ps |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint | 128 | -147.58 ps | 735.38 ps | 0 | 25092.1 ps | 33000.2 ps |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | 72.88 ps | 735.38 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 18.30 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | 17.73 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint | 128 | -177.75 ps | 1310.76 ps | 0 | 25179.0 ps | 171347.4 ps |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint | 128 | 305.63 ps | 798.51 ps | 0 | 75219.0 ps | 597908.6 ps |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint | 128 | -136.83 ps | 1828.54 ps | 0 | 29509.1 ps | 167052.5 ps |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint | 128 | -332.17 ps | 996.38 ps | 0 | 49796.7 ps | 269417.8 ps |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -171.53 ps | 798.51 ps | 0 | 36285.4 ps | 129860.8 ps |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | -410.36 ps | 1400.11 ps | 0 | 29022.4 ps | 116198.8 ps |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint | 128 | 318.22 ps | 798.51 ps | 0 | 26476.7 ps | 42632.1 ps |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint | 128 | 259.99 ps | 798.51 ps | 0 | 26547.3 ps | 29649.1 ps |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint | 128 | -128.76 ps | 799.93 ps | 0 | 29756.3 ps | 141510.6 ps |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint | 128 | -196.67 ps | 1539.82 ps | 0 | 29465.5 ps | 39080.3 ps |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint | 128 | -241.36 ps | 798.51 ps | 0 | 25656.4 ps | 45626.7 ps |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint | 128 | -209.10 ps | 798.51 ps | 0 | 27112.9 ps | 110820.8 ps |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint | 128 | 70.31 ps | 798.51 ps | 0 | 192713.1 ps | 144526.0 ps |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint | 128 | 330.39 ps | 798.51 ps | 0 | 29067.1 ps | 79538.5 ps |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint | 128 | 221.45 ps | 839.38 ps | 0 | 64575.7 ps | 639808.0 ps |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint | 128 | -410.74 ps | 798.51 ps | 0 | 24699.3 ps | 68406.8 ps |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -9.63 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint | 128 | 474.31 ps | 886.20 ps | 0 | 40547.8 ps | 59724.8 ps |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint | 128 | -632.80 ps | 2551.61 ps | 0 | 81767.2 ps | 108015.4 ps |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint | 32 | 13.34 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 11.15 ps | 556.69 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | -17.35 ps | 556.69 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint | 128 | 214.87 ps | 1076.70 ps | 0 | 20300.8 ps | 130022.2 ps |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint | 128 | 364.58 ps | 556.69 ps | 0 | 289166.6 ps | 331833.7 ps |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint | 128 | -313.97 ps | 1100.67 ps | 0 | 26437.5 ps | 188388.4 ps |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint | 128 | 154.77 ps | 556.69 ps | 0 | 72084.0 ps | 93975.4 ps |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint | 128 | -178.48 ps | 556.69 ps | 0 | 22978.1 ps | 74085.1 ps |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint | 128 | 280.99 ps | 556.69 ps | 0 | 96787.3 ps | 184502.1 ps |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint | 128 | 281.70 ps | 556.69 ps | 0 | 27059.8 ps | 126389.5 ps |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint | 128 | 226.45 ps | 1053.58 ps | 0 | 55499.0 ps | 274492.8 ps |

### Constraints per point

Where an independent search of the point was given (`--independent-from`), each entry is also allowed the two references' difference (`repeat`); the column before it counts the entries outside the bound without it.

| point | entries | outside bound without repeat | outside bound | worst |error| (ps) | median |error| (ps) | median bound (ps) | median repeat (ps) | worst repeat (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.55 V -40 C | 828 | 15 | 13 | 18361.0 | 47.1 | 798.5 | 43.7 | 20535.0 |
| 0.65 V 10 C | 828 | 0 | 0 | 181.3 | 10.2 | 195.4 | - | - |
| 0.75 V 150 C | 828 | 1 | 1 | 63.6 | 2.8 | 61.2 | - | - |
| 0.85 V -20 C | 828 | 1 | 1 | 57.7 | 2.7 | 66.0 | 2.7 | 77.2 |
| 0.95 V 40 C | 828 | 0 | 0 | 22.0 | 1.8 | 35.9 | - | - |
| 1.05 V 85 C | 828 | 1 | 1 | 32.3 | 1.9 | 26.9 | - | - |
| 1.15 V 110 C | 828 | 1 | 1 | 59.6 | 1.7 | 22.0 | - | - |
| 1.26 V 135 C | 828 | 2 | 2 | 50.7 | 0.9 | 18.8 | - | - |

### Constraint entries outside their bound

| point | cell | arc | table | entry | direct (ps) | fit (ps) | error (ps) | bound (ps) | repeat (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [0][2] | 14718.5 | 15469.8 | 751.3 | 735.9 | 6.3 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [0][3] | 25958.8 | 24334.0 | -1624.8 | 1297.9 | 151.8 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [1][3] | 19033.3 | 16578.5 | -2454.8 | 951.7 | 171.1 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [2][3] | 8457.1 | 6779.3 | -1677.8 | 645.7 | 211.5 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [3][3] | -5296.9 | -6355.5 | -1058.6 | 645.7 | 242.5 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [0][2] | 14149.8 | 16866.5 | 2716.7 | 707.5 | 7.6 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [0][3] | 23999.4 | 21675.0 | -2324.4 | 1200.0 | 178.3 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [1][3] | 12889.2 | 14463.5 | 1574.3 | 655.2 | 22.3 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [2][3] | 4070.2 | 5639.3 | 1569.1 | 655.2 | 0.7 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [3][3] | -8580.5 | -7601.3 | 979.2 | 655.2 | 36.9 |
| 0.55 V -40 C | sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | [2][2] | 27102.1 | 29332.3 | 2230.2 | 1355.1 | 113.1 |
| 0.55 V -40 C | sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | [2][3] | 37086.8 | 40613.3 | 3526.5 | 1854.3 | 56.2 |
| 0.55 V -40 C | sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | [3][2] | 35430.6 | 30020.8 | -5409.8 | 1771.5 | 12.8 |
| 0.75 V 150 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [2][0] | -934.9 | -996.2 | -61.3 | 60.3 | - |
| 0.85 V -20 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [1][0] | -649.1 | -706.8 | -57.7 | 56.2 | 2.8 |
| 1.05 V 85 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [3][2] | -410.5 | -442.8 | -32.3 | 23.0 | - |
| 1.15 V 110 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [3][2] | -308.2 | -367.8 | -59.6 | 18.5 | - |
| 1.26 V 135 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [3][2] | -242.5 | -293.2 | -50.7 | 15.4 | - |
| 1.26 V 135 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [1][0] | -155.4 | -184.1 | -28.7 | 18.8 | - |

## Other numbers (reported, not judged)

| class | numbers | median |error| | worst |error| |
|---|---|---|---|
| slew axis | 2016 | 0.02% | 0.13% |

## Histograms

- [fit vs direct, corner tt: constraints, error in % of each entry's bound](plots/constraints_vs_direct_tt.svg) ([PNG](plots/constraints_vs_direct_tt.png))
