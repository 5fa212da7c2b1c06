# Fit against direct characterisation, corner tt

Fit: `out/cfit/FIT.json`. Unseen points (8): (0.55 V, -40 C), (0.65 V, 10 C), (0.75 V, 150 C), (0.85 V, -20 C), (0.95 V, 40 C), (1.05 V, 85 C), (1.15 V, 110 C), (1.26 V, 135 C). Direct runs: `zetherm characterize` at each point on its own, read from `out/cdirect`.

**FAIL**: no delay or transition entries compared (a constraints-only fit); 20 of 6624 constraint entries outside their bound.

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
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint | 32 | 31.55 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint | 32 | 8.07 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint | 128 | 232.54 ps | 645.72 ps | 0 | 23552.8 ps | 101507.5 ps |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | 128 | -2673.49 ps | 951.67 ps | 5 | 21946.2 ps | 220362.1 ps |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint | 128 | 161.10 ps | 645.72 ps | 0 | 45943.0 ps | 189730.0 ps |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint | 128 | 220.10 ps | 645.72 ps | 0 | 31214.2 ps | 169212.0 ps |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint | 128 | 147.50 ps | 645.72 ps | 0 | 31384.5 ps | 75249.5 ps |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint | 128 | -578.66 ps | 645.72 ps | 0 | 29796.5 ps | 59380.1 ps |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -11.90 ps | 151.14 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | -17.31 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | -2.15 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint | 128 | -197.74 ps | 1076.83 ps | 0 | 22192.6 ps | 150748.3 ps |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | 128 | 2737.60 ps | 707.49 ps | 5 | 171531.0 ps | 352887.8 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint | 128 | 90.51 ps | 655.24 ps | 0 | 27426.6 ps | 28217.7 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint | 128 | -301.61 ps | 1670.92 ps | 0 | 46544.6 ps | 164445.2 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -141.16 ps | 655.24 ps | 0 | 33763.0 ps | 262935.1 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | -290.47 ps | 655.24 ps | 0 | 91804.0 ps | 182635.5 ps |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -14.54 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint | 128 | -306.16 ps | 1073.87 ps | 0 | 25535.1 ps | 124671.1 ps |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint | 128 | 338.57 ps | 642.29 ps | 0 | 25692.2 ps | 129044.7 ps |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint | 128 | -214.41 ps | 1134.90 ps | 0 | 27666.4 ps | 50568.8 ps |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | 128 | -17270.27 ps | 20535.00 ps | 3 | 59849.6 ps | 95621.7 ps |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint | 32 | 23.73 ps | 642.29 ps | 0 | n/a | n/a |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint | 128 | 159.80 ps | 1505.35 ps | 0 | 52821.5 ps | 250200.3 ps |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | 128 | -365.41 ps | 1069.11 ps | 4 | 24803.9 ps | 85239.9 ps |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | 128 | -5446.94 ps | 1771.53 ps | 3 | 51016.4 ps | 110157.8 ps |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint | 128 | -122.56 ps | 1273.25 ps | 0 | 28095.9 ps | 161006.9 ps |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint | 32 | 33.24 ps | 735.38 ps | 0 | n/a | n/a |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint | 128 | 448.66 ps | 1262.72 ps | 0 | 22412.9 ps | 28576.5 ps |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint | 128 | -217.62 ps | 735.38 ps | 0 | 25092.1 ps | 33000.2 ps |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | 72.77 ps | 735.38 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 16.72 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | 24.50 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint | 128 | -295.37 ps | 1310.76 ps | 0 | 25179.0 ps | 171347.4 ps |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint | 128 | 373.83 ps | 798.51 ps | 0 | 75219.0 ps | 597908.6 ps |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint | 128 | -137.38 ps | 1828.54 ps | 0 | 29509.1 ps | 167052.5 ps |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint | 128 | 354.24 ps | 798.51 ps | 0 | 49796.7 ps | 269417.8 ps |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | 454.41 ps | 1089.35 ps | 0 | 36285.4 ps | 129860.8 ps |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | -579.43 ps | 1400.11 ps | 0 | 29022.4 ps | 116198.8 ps |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint | 128 | 332.42 ps | 798.51 ps | 0 | 26476.7 ps | 42632.1 ps |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint | 128 | 293.21 ps | 798.51 ps | 0 | 26547.3 ps | 29649.1 ps |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint | 128 | 151.11 ps | 798.51 ps | 0 | 29756.3 ps | 141510.6 ps |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint | 128 | -282.57 ps | 1539.82 ps | 0 | 29465.5 ps | 39080.3 ps |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint | 128 | -196.44 ps | 1641.47 ps | 0 | 25656.4 ps | 45626.7 ps |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint | 128 | 241.77 ps | 798.51 ps | 0 | 27112.9 ps | 110820.8 ps |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint | 128 | 131.39 ps | 832.10 ps | 0 | 192713.1 ps | 144526.0 ps |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint | 128 | 261.78 ps | 798.51 ps | 0 | 29067.1 ps | 79538.5 ps |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint | 128 | 247.21 ps | 839.38 ps | 0 | 64575.7 ps | 639808.0 ps |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint | 128 | 311.50 ps | 798.51 ps | 0 | 24699.3 ps | 68406.8 ps |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -5.89 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint | 128 | -382.35 ps | 909.32 ps | 0 | 40547.8 ps | 59724.8 ps |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint | 128 | -743.11 ps | 2105.37 ps | 0 | 81767.2 ps | 108015.4 ps |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint | 32 | 17.02 ps | 798.51 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 15.32 ps | 556.69 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | -17.21 ps | 556.69 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint | 128 | 237.17 ps | 1076.70 ps | 0 | 20300.8 ps | 130022.2 ps |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint | 128 | 206.60 ps | 556.69 ps | 0 | 289166.6 ps | 331833.7 ps |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint | 128 | -299.39 ps | 1100.67 ps | 0 | 26437.5 ps | 188388.4 ps |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint | 128 | 364.64 ps | 556.69 ps | 0 | 72084.0 ps | 93975.4 ps |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint | 128 | 157.83 ps | 796.80 ps | 0 | 22978.1 ps | 74085.1 ps |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint | 128 | -273.89 ps | 605.46 ps | 0 | 96787.3 ps | 184502.1 ps |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint | 128 | 339.93 ps | 556.69 ps | 0 | 27059.8 ps | 126389.5 ps |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint | 128 | 394.78 ps | 556.69 ps | 0 | 55499.0 ps | 274492.8 ps |

### Constraints per point

Where an independent search of the point was given (`--independent-from`), each entry is also allowed the two references' difference (`repeat`); the column before it counts the entries outside the bound without it.

| point | entries | outside bound without repeat | outside bound | worst |error| (ps) | median |error| (ps) | median bound (ps) | median repeat (ps) | worst repeat (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.55 V -40 C | 828 | 17 | 15 | 17270.3 | 48.1 | 798.5 | 43.7 | 20535.0 |
| 0.65 V 10 C | 828 | 1 | 1 | 290.4 | 10.1 | 195.4 | - | - |
| 0.75 V 150 C | 828 | 3 | 3 | 69.0 | 2.6 | 61.2 | - | - |
| 0.85 V -20 C | 828 | 1 | 1 | 56.9 | 3.0 | 66.0 | 2.7 | 77.2 |
| 0.95 V 40 C | 828 | 0 | 0 | 18.3 | 2.2 | 35.9 | - | - |
| 1.05 V 85 C | 828 | 0 | 0 | 19.2 | 1.7 | 26.9 | - | - |
| 1.15 V 110 C | 828 | 0 | 0 | 10.5 | 1.1 | 22.0 | - | - |
| 1.26 V 135 C | 828 | 0 | 0 | 9.8 | 0.6 | 18.8 | - | - |

### Constraint entries outside their bound

| point | cell | arc | table | entry | direct (ps) | fit (ps) | error (ps) | bound (ps) | repeat (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [0][2] | 14718.5 | 16359.4 | 1640.9 | 735.9 | 6.3 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [0][3] | 25958.8 | 24391.4 | -1567.4 | 1297.9 | 151.8 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [1][3] | 19033.3 | 16359.8 | -2673.5 | 951.7 | 171.1 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [2][3] | 8457.1 | 6792.0 | -1665.1 | 645.7 | 211.5 |
| 0.55 V -40 C | sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | [3][3] | -5296.9 | -6381.3 | -1084.4 | 645.7 | 242.5 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [0][2] | 14149.8 | 16887.4 | 2737.6 | 707.5 | 7.6 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [0][3] | 23999.4 | 21689.9 | -2309.5 | 1200.0 | 178.3 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [1][3] | 12889.2 | 14771.5 | 1882.3 | 655.2 | 22.3 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [2][3] | 4070.2 | 5661.3 | 1591.1 | 655.2 | 0.7 |
| 0.55 V -40 C | sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | [3][3] | -8580.5 | -7091.6 | 1488.9 | 655.2 | 36.9 |
| 0.55 V -40 C | sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | [2][2] | 29374.0 | 32323.8 | 2949.8 | 1468.7 | 13.6 |
| 0.55 V -40 C | sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | [2][3] | 40782.8 | 44495.5 | 3712.7 | 2039.1 | 147.6 |
| 0.55 V -40 C | sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | [2][2] | 27102.1 | 29316.3 | 2214.2 | 1355.1 | 113.1 |
| 0.55 V -40 C | sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | [2][3] | 37086.8 | 40668.7 | 3581.9 | 1854.3 | 56.2 |
| 0.55 V -40 C | sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | [3][2] | 35430.6 | 29983.7 | -5446.9 | 1771.5 | 12.8 |
| 0.65 V 10 C | sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | [2][3] | 4438.0 | 4728.4 | 290.4 | 221.9 | - |
| 0.75 V 150 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [0][0] | -186.3 | -255.3 | -69.0 | 60.3 | - |
| 0.75 V 150 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [2][0] | -934.9 | -998.3 | -63.4 | 60.3 | - |
| 0.75 V 150 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [3][0] | -1325.3 | -1391.7 | -66.4 | 66.3 | - |
| 0.85 V -20 C | sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | [2][0] | -1106.8 | -1163.7 | -56.9 | 56.2 | 25.1 |

## Other numbers (reported, not judged)

| class | numbers | median |error| | worst |error| |
|---|---|---|---|
| slew axis | 2016 | 0.02% | 0.07% |

## Histograms

- [fit vs direct, corner tt: constraints, error in % of each entry's bound](plots/constraints_vs_direct_tt.svg) ([PNG](plots/constraints_vs_direct_tt.png))
