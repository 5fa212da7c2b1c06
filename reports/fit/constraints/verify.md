# Fit against direct characterisation, corner tt

Fit: `out/cfit/FIT.json`. Unseen points (8): (0.55 V, -40 C), (0.65 V, 10 C), (0.75 V, 150 C), (0.85 V, -20 C), (0.95 V, 40 C), (1.05 V, 85 C), (1.15 V, 110 C), (1.26 V, 135 C). Direct runs: `zetherm characterize` at each point on its own, read from `out/cdirect`.

**FAIL**: worst |error| over 0 delay and transition entries 0.00% (limit 5.00%); 111 of 6624 constraint entries outside their bound.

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
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | fall_constraint | 32 | 418.47 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbp_2 | CLK->CLK min_pulse_width | rise_constraint | 32 | 15.88 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbp_2 | CLK->D hold_rising | fall_constraint | 128 | 388.32 ps | 645.72 ps | 0 | 23481.9 ps | 101613.6 ps |
| sg13g2_dfrbp_2 | CLK->D hold_rising | rise_constraint | 128 | -6594.83 ps | 1290.99 ps | 8 | 21807.2 ps | 220384.9 ps |
| sg13g2_dfrbp_2 | CLK->D setup_rising | fall_constraint | 128 | -212.43 ps | 645.72 ps | 0 | 45851.5 ps | 189638.5 ps |
| sg13g2_dfrbp_2 | CLK->D setup_rising | rise_constraint | 128 | 720.77 ps | 645.72 ps | 2 | 31390.1 ps | 169272.7 ps |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -2281.42 ps | 1264.00 ps | 7 | 31346.4 ps | 75369.2 ps |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | rise_constraint | 128 | 1257.11 ps | 645.72 ps | 5 | 29836.3 ps | 59305.7 ps |
| sg13g2_dfrbp_2 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | 16.05 ps | 645.72 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 161.10 ps | 886.44 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | -1507.26 ps | 4304.45 ps | 0 | n/a | n/a |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | fall_constraint | 128 | -301.95 ps | 795.37 ps | 0 | 22247.3 ps | 150824.5 ps |
| sg13g2_dfrbpq_1 | CLK->D hold_rising | rise_constraint | 128 | 47683.23 ps | 655.24 ps | 8 | 171407.7 ps | 352764.5 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | fall_constraint | 128 | 822.85 ps | 858.34 ps | 0 | 27326.8 ps | 28271.9 ps |
| sg13g2_dfrbpq_1 | CLK->D setup_rising | rise_constraint | 128 | -1225.70 ps | 655.24 ps | 2 | 46605.1 ps | 164504.0 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -1198.90 ps | 2038.51 ps | 1 | 33738.0 ps | 262910.1 ps |
| sg13g2_dfrbpq_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | 4112.94 ps | 1938.80 ps | 7 | 91849.7 ps | 182944.2 ps |
| sg13g2_dfrbpq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -135.03 ps | 655.24 ps | 0 | n/a | n/a |
| sg13g2_dlhq_1 | GATE->D hold_falling | fall_constraint | 128 | 324.02 ps | 642.29 ps | 0 | 25617.7 ps | 124665.1 ps |
| sg13g2_dlhq_1 | GATE->D hold_falling | rise_constraint | 128 | 662.17 ps | 1484.45 ps | 0 | 25617.4 ps | 128995.1 ps |
| sg13g2_dlhq_1 | GATE->D setup_falling | fall_constraint | 128 | 271.86 ps | 963.73 ps | 0 | 27727.4 ps | 50507.8 ps |
| sg13g2_dlhq_1 | GATE->D setup_falling | rise_constraint | 128 | -18650.76 ps | 2390.02 ps | 9 | 59875.8 ps | 95647.9 ps |
| sg13g2_dlhq_1 | GATE->GATE min_pulse_width | rise_constraint | 32 | 55.82 ps | 887.32 ps | 0 | n/a | n/a |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | fall_constraint | 128 | 813.02 ps | 1505.37 ps | 0 | 52882.5 ps | 250169.9 ps |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | rise_constraint | 128 | 1653.61 ps | 1569.32 ps | 7 | 24803.0 ps | 85213.2 ps |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | fall_constraint | 128 | 25171.67 ps | 1854.15 ps | 10 | 51337.0 ps | 110478.4 ps |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | rise_constraint | 128 | -413.45 ps | 920.45 ps | 0 | 28071.5 ps | 160982.6 ps |
| sg13g2_dllrq_1 | GATE_N->GATE_N min_pulse_width | fall_constraint | 32 | 66.51 ps | 897.45 ps | 0 | n/a | n/a |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | rise_constraint | 128 | 890.54 ps | 735.38 ps | 2 | 22470.8 ps | 28634.4 ps |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | rise_constraint | 128 | -1125.40 ps | 879.06 ps | 3 | 25196.8 ps | 33104.9 ps |
| sg13g2_dllrq_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -2115.92 ps | 4357.91 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 129.13 ps | 892.76 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | -1575.28 ps | 4335.14 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | fall_constraint | 128 | 602.05 ps | 1595.36 ps | 0 | 25265.7 ps | 171347.1 ps |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | rise_constraint | 128 | 3428.59 ps | 1769.59 ps | 5 | 75290.3 ps | 598232.0 ps |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | fall_constraint | 128 | -681.20 ps | 1823.17 ps | 0 | 29401.7 ps | 166838.6 ps |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | rise_constraint | 128 | -2856.97 ps | 195.38 ps | 4 | 49870.1 ps | 269145.8 ps |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | rise_constraint | 128 | -751.68 ps | 1751.20 ps | 0 | 36126.5 ps | 129701.9 ps |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | rise_constraint | 128 | -676.33 ps | 1390.57 ps | 0 | 29352.1 ps | 116528.5 ps |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | fall_constraint | 128 | 416.17 ps | 1385.19 ps | 0 | 26589.1 ps | 42653.0 ps |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | rise_constraint | 128 | 3896.32 ps | 1939.82 ps | 4 | 26732.5 ps | 29834.3 ps |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | fall_constraint | 128 | -877.03 ps | 1928.42 ps | 0 | 29937.8 ps | 141416.9 ps |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | rise_constraint | 128 | -901.82 ps | 1242.41 ps | 3 | 29532.3 ps | 39045.3 ps |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | fall_constraint | 128 | 485.99 ps | 1313.01 ps | 0 | 25848.8 ps | 45666.3 ps |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | rise_constraint | 128 | 3504.78 ps | 1787.00 ps | 5 | 27107.3 ps | 110879.2 ps |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | fall_constraint | 128 | -617.91 ps | 1874.68 ps | 0 | 192710.0 ps | 144586.3 ps |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | rise_constraint | 128 | -1223.54 ps | 903.25 ps | 2 | 29011.5 ps | 79489.7 ps |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | rise_constraint | 128 | -1783.92 ps | 1365.38 ps | 1 | 64656.2 ps | 639727.5 ps |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | rise_constraint | 128 | 334.65 ps | 798.51 ps | 0 | 24781.5 ps | 68121.5 ps |
| sg13g2_sdfbbp_1 | RESET_B->RESET_B min_pulse_width | fall_constraint | 32 | -1557.30 ps | 4335.14 ps | 0 | n/a | n/a |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_hold_rising | rise_constraint | 128 | -2150.29 ps | 911.78 ps | 1 | 40566.2 ps | 59743.2 ps |
| sg13g2_sdfbbp_1 | RESET_B->SET_B non_seq_setup_rising | rise_constraint | 128 | -1186.50 ps | 1906.29 ps | 0 | 81724.8 ps | 108057.8 ps |
| sg13g2_sdfbbp_1 | SET_B->SET_B min_pulse_width | fall_constraint | 32 | 54.13 ps | 892.76 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | fall_constraint | 32 | 4.50 ps | 900.53 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->CLK min_pulse_width | rise_constraint | 32 | 88.30 ps | 556.69 ps | 0 | n/a | n/a |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | fall_constraint | 128 | 409.76 ps | 556.69 ps | 0 | 20152.3 ps | 129847.1 ps |
| sg13g2_slgcp_1 | CLK->GATE hold_rising | rise_constraint | 128 | -553.57 ps | 1747.65 ps | 2 | 289268.1 ps | 331732.2 ps |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | fall_constraint | 128 | -746.72 ps | 824.59 ps | 3 | 26505.2 ps | 188460.6 ps |
| sg13g2_slgcp_1 | CLK->GATE setup_rising | rise_constraint | 128 | 722.78 ps | 556.69 ps | 3 | 72149.8 ps | 93901.1 ps |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | fall_constraint | 128 | 449.30 ps | 805.40 ps | 0 | 22911.9 ps | 74009.6 ps |
| sg13g2_slgcp_1 | CLK->SCE hold_rising | rise_constraint | 128 | 1398.58 ps | 1001.37 ps | 3 | 96886.9 ps | 184601.7 ps |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | fall_constraint | 128 | -433.50 ps | 556.69 ps | 0 | 27231.8 ps | 126130.3 ps |
| sg13g2_slgcp_1 | CLK->SCE setup_rising | rise_constraint | 128 | -2718.70 ps | 1857.10 ps | 4 | 55612.1 ps | 274605.9 ps |

## Other numbers (reported, not judged)

| class | numbers | median |error| | worst |error| |
|---|---|---|---|
| slew axis | 2016 | 0.22% | 2.70% |

## Histograms

