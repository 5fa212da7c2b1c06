# Six first-release cells at the kit's six corners

`zetherm characterize --cells <six> --points tests/cases/ci_kit_corners.toml` and the same at
tt 1.20 V 25 C (full arc set; commit cc2444c's cell files and decks, 2026-12-17), then
`zetherm compare` per corner, every cell passing. Plain netlists, no parasitics, against the
kit's shipped tables (read at run time).

Median |relative error| of each cell's delay entries / transition entries (limit 25%,
spec/limits.toml `compare.kit_median_plain`):

| corner | dfrbp_2 | dfrbpq_1 | sdfbbp_1 | dlhq_1 | dllrq_1 | slgcp_1 |
|---|---|---|---|---|---|---|
| ff_1p32V_m40C | 4.80% / 2.70% | 3.99% / 1.23% | 4.62% / 1.72% | 2.52% / 0.80% | 1.98% / 1.33% | 1.64% / 1.15% |
| ff_1p65V_m40C | 5.82% / 3.04% | 4.67% / 1.36% | 4.83% / 1.99% | 2.93% / 1.03% | 2.03% / 1.54% | 1.34% / 1.16% |
| ss_1p08V_125C | 4.42% / 1.68% | 4.07% / 0.62% | 4.30% / 0.92% | 2.37% / 0.43% | 1.70% / 0.94% | 1.23% / 0.56% |
| ss_1p35V_125C | 4.48% / 1.78% | 3.81% / 0.75% | 4.04% / 1.15% | 2.20% / 0.47% | 1.58% / 0.98% | 0.61% / 0.69% |
| tt_1p20V_25C | 4.53% / 2.24% | 3.88% / 0.89% | 4.36% / 1.27% | 2.23% / 0.54% | 1.89% / 1.16% | 1.26% / 0.93% |
| tt_1p50V_25C | 4.56% / 2.43% | 3.50% / 1.02% | 3.95% / 1.42% | 2.01% / 0.69% | 1.58% / 1.23% | 1.29% / 0.96% |

Median |error| of each cell's constraint entries (limit 25% of the cell's clock-to-output delay
in the kit's library, `compare.constraint_median_of_clock_to_output`; 77-124 ps at tt 1.20 V):

| corner | dfrbp_2 | dfrbpq_1 | sdfbbp_1 | dlhq_1 | dllrq_1 | slgcp_1 |
|---|---|---|---|---|---|---|
| ff_1p32V_m40C | 7.29 ps | 8.50 ps | 9.14 ps | 2.46 ps | 8.48 ps | 19.24 ps |
| ff_1p65V_m40C | 5.54 ps | 6.31 ps | 6.88 ps | 3.57 ps | 6.34 ps | 15.14 ps |
| ss_1p08V_125C | 13.27 ps | 14.86 ps | 17.81 ps | 4.50 ps | 14.32 ps | 37.08 ps |
| ss_1p35V_125C | 11.76 ps | 13.35 ps | 14.27 ps | 5.16 ps | 11.73 ps | 24.23 ps |
| tt_1p20V_25C | 7.67 ps | 8.46 ps | 9.22 ps | 2.17 ps | 10.88 ps | 26.64 ps |
| tt_1p50V_25C | 8.75 ps | 10.18 ps | 9.17 ps | 3.02 ps | 11.06 ps | 20.33 ps |

## Internal power, per cell

Internal power against the kit at its six corners (reported, no pass mark), with issue 15's
definition: output groups from the VDD energy on a rising and a falling event alike, less the
settled leakage and a rising load's C V^2 (taken as Vdd times the charge its capacitor took in
the run), the window widened until the energy settles; input groups in every reachable state in
which an edge of the pin moves no output, named by Q alone, without an unconditioned group
(README, "Internal power"). Median |relative error| over each cell's entries that `compare`
pairs with the kit's (the kit's `when` states matched without Q_N; its unconditioned input
groups have no counterpart), and how many:

| corner | dfrbp_2 | dfrbpq_1 | sdfbbp_1 | dlhq_1 | dllrq_1 | slgcp_1 |
|---|---|---|---|---|---|---|
| ff_1p32V_m40C | 81.8% (462) | 27.5% (315) | 13.8% (798) | 37.0% (238) | 135.1% (357) | 86.7% (112) |
| ff_1p65V_m40C | 76.1% (434) | 15.8% (287) | 12.2% (798) | 41.7% (238) | 140.8% (357) | 96.5% (112) |
| ss_1p08V_125C | 83.2% (462) | 32.3% (315) | 15.6% (798) | 39.2% (238) | 159.9% (385) | 63.5% (112) |
| ss_1p35V_125C | 82.7% (462) | 29.4% (315) | 13.8% (798) | 43.7% (238) | 175.2% (385) | 92.7% (112) |
| tt_1p20V_25C | 82.8% (462) | 32.2% (315) | 14.5% (798) | 35.8% (238) | 152.4% (385) | 74.8% (112) |
| tt_1p50V_25C | 81.3% (462) | 23.1% (315) | 12.8% (798) | 39.1% (238) | 146.5% (359) | 98.8% (112) |

Our output groups agree with an independent transistor-level run of the definition within 1.29%
at tt 1.2 V 25 C and 2.06% at tt 0.55 V -40 C (`zetherm check`, templates/check_power.sp), and
OpenSTA's `report_power` of scan_regs with our Liberty agrees with a transistor-level run of the
same vectors within +4.2% to +5.1% over three seeds (`zetherm power-playback`); the kit's tables
follow another definition: its dfrbp_2 CLK->Q fall_power at 0.3 pF is 0.479 pJ, 0.432 pJ of which
is the load's C V^2 (ours 0.021 pJ; its sdfbbp_1 RESET_B and SET_B groups grow with the load the
same way, 0.035 to 0.254 pJ), its slgcp_1 CLK->GCLK fall_power [0][0] 0.0056 pJ is a third of the
VDD energy of the event (0.0169 pJ), and its dllrq_1 D->Q fall_power falls from 0.0036 pJ at
[0][0] to 0.0001 pJ at [6][6], where the VDD energy is 0.026 pJ. The kit's Liberty in the same
`report_power` reads +86% (its unconditioned input groups counted on top of the `when` ones).

## Leakage against the kit at tt 1.20 V 25 C

| cell | cell_leakage_power ours/kit | state leakage median abs. rel. error | states |
|---|---|---|---|
| sg13g2_dfrbp_2 | 0.877 | 12.1% | 12 |
| sg13g2_dfrbpq_1 | 0.852 | 14.3% | 12 |
| sg13g2_sdfbbp_1 | 0.810 | 14.8% | 20 |
| sg13g2_dlhq_1 | 0.895 | 10.2% | 6 |
| sg13g2_dllrq_1 | 0.851 | 14.1% | 10 |
| sg13g2_slgcp_1 | 0.863 | 17.9% | 4 |

Every kit timing arc of the six cells has its counterpart at every corner; OpenSTA and Yosys
read all six files with no warning. sg13g2_dlhq_1's leakage at ff 1.32 V and 1.65 V -40 C
needed the leakage deck's rerun of a run that stopped short (state D&!GATE&Q, settled at a
0.39 s hold; before, the deck failed there).
