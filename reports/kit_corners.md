# Six first-release cells at the kit's six corners

`zetherm characterize --cells <six> --kit-corners` (full arc set, 315 decks, 12024 points; 1410 s wall on 6 cores), then `zetherm compare --max-median 0.25` per corner. Median |error| of delay and transition tables against the kit's shipped tables (plain netlists, no parasitics):

| corner | dfrbp_2 | dfrbpq_1 | sdfbbp_1 | dlhq_1 | dllrq_1 | slgcp_1 |
|---|---|---|---|---|---|---|

| ff_1p32V_m40C | 3.7% | 1.8% | 2.8% | 1.3% | 1.7% | 1.2% |
| ff_1p65V_m40C | 4.5% | 2.5% | 3.1% | 1.9% | 1.8% | 1.3% |
| ss_1p08V_125C | 3.0% | 1.9% | 2.4% | 1.2% | 1.2% | 0.7% |
| ss_1p35V_125C | 3.1% | 1.8% | 2.2% | 1.1% | 1.2% | 0.7% |
| tt_1p20V_25C | 3.4% | 1.8% | 2.5% | 1.0% | 1.5% | 1.1% |
| tt_1p50V_25C | 3.4% | 1.4% | 2.4% | 1.0% | 1.3% | 1.0% |
- ff_1p32V_m40C: 63 constraint tables, median over tables of the median |error| 11.8 ps, largest table median 40.2 ps, worst entry 300.1 ps
- ff_1p65V_m40C: 63 constraint tables, median over tables of the median |error| 8.8 ps, largest table median 43.2 ps, worst entry 235.5 ps
- ss_1p08V_125C: 63 constraint tables, median over tables of the median |error| 16.0 ps, largest table median 68.8 ps, worst entry 404.7 ps
- ss_1p35V_125C: 63 constraint tables, median over tables of the median |error| 14.3 ps, largest table median 51.7 ps, worst entry 300.5 ps
- tt_1p20V_25C: 63 constraint tables, median over tables of the median |error| 14.3 ps, largest table median 51.2 ps, worst entry 388.9 ps
- tt_1p50V_25C: 63 constraint tables, median over tables of the median |error| 13.8 ps, largest table median 39.1 ps, worst entry 288.8 ps

Internal power against the kit at its six corners (report only, no pass mark), rerun after issue 15
fixed the output groups' definition (the energy from VDD on a falling event as on a rising one, where
a falling-only event had been counted on the VSS current; the window after the edge widened until
the energy settles; a rising load's C V^2 taken as Vdd times the charge its capacitor took in the
run): `zetherm characterize --cells <six> --kit-corners` (315 decks; 3873 s wall and 9836 s ngspice
CPU on 3 processes, then 72 delay decks again after the last change, 965 s and 2839 s), then
`zetherm compare` per corner. Median |relative error| over each cell's entries as `compare` reports
it, and in brackets over its output groups / its input groups alone:

| corner | dfrbp_2 | dfrbpq_1 | sdfbbp_1 | dlhq_1 | dllrq_1 | slgcp_1 |
|---|---|---|---|---|---|---|
| ff_1p32V_m40C | 80.3% (84.1% / 36.0%) | 28.4% (15.4% / 35.6%) | 14.1% (13.8% / 15.7%) | 36.1% (38.0% / 31.8%) | 124.1% (239.1% / 29.3%) | 54.2% (122.6% / 44.6%) |
| ff_1p65V_m40C | 75.7% (82.8% / 20.8%) | 16.3% (13.9% / 20.8%) | 12.5% (12.7% / 10.6%) | 37.5% (57.2% / 16.0%) | 121.1% (262.3% / 19.3%) | 53.7% (112.7% / 34.3%) |
| ss_1p08V_125C | 83.1% (87.7% / 44.8%) | 33.0% (15.4% / 45.0%) | 16.0% (15.3% / 21.9%) | 39.1% (38.7% / 39.2%) | 155.8% (213.7% / 38.8%) | 55.4% (102.9% / 50.9%) |
| ss_1p35V_125C | 81.7% (85.7% / 38.8%) | 30.7% (15.0% / 35.1%) | 14.3% (13.4% / 18.0%) | 41.1% (45.9% / 35.4%) | 160.9% (246.7% / 36.6%) | 56.7% (114.5% / 45.2%) |
| tt_1p20V_25C | 82.7% (86.8% / 41.8%) | 32.7% (15.3% / 40.8%) | 14.9% (14.0% / 20.7%) | 35.8% (35.2% / 35.8%) | 145.1% (233.9% / 42.6%) | 54.3% (121.9% / 48.9%) |
| tt_1p50V_25C | 78.8% (83.1% / 33.4%) | 26.2% (14.8% / 32.7%) | 13.0% (13.0% / 13.7%) | 37.5% (42.9% / 29.3%) | 129.8% (252.3% / 28.2%) | 56.1% (123.8% / 42.6%) |

What changed, at tt 1.20 V 25 C, against the same cache's library with the old definition: the
output groups of slgcp_1 went from 46.1% to 121.9%, dllrq_1 from 209.3% to 233.9%, dfrbpq_1 from
14.4% to 15.3% and dlhq_1 from 41.1% to 35.2%; dfrbp_2 (86.9% to 86.8%) and sdfbbp_1 (14.1% to 14.0%)
hardly moved (their stimuli raise Q or Q_N, so those events were already counted on VDD), and no
input group moved. The cell medians were 82.7%, 30.4%, 14.9%, 38.9%, 144.3%, 48.4% (the previous
version of this table, from an older run with 378 dllrq_1 entries where `compare` now matches 427,
read 209.6% for dllrq_1 and 45.9% for slgcp_1). The output groups agree with an
independent transistor-level run of the definition within 1.35% at tt 1.2 V 25 C and 2.06% at tt
0.55 V -40 C (`zetherm check`, templates/check_power.sp); the kit's tables do not follow it: its
dfrbp_2 CLK->Q fall_power at 0.3 pF is 0.479 pJ, 0.432 pJ of which is the load's C V^2 (ours
0.021 pJ; its sdfbbp_1 RESET_B and SET_B groups grow with the load the same way, 0.035 to
0.254 pJ), its slgcp_1 CLK->GCLK fall_power [0][0] 0.0056 pJ is a third of the VDD energy of the
event (0.0169 pJ; the old VSS count, 0.0082 pJ, lay nearer), and its dllrq_1 D->Q fall_power falls
from 0.0036 pJ at [0][0] to 0.0001 pJ at [6][6], where the VDD energy is 0.026 pJ.

Leakage against the kit at tt 1.20 V 25 C (unchanged by the rerun):

| cell | cell_leakage_power ours/kit | state leakage median abs. rel. error | states |
|---|---|---|---|
| sg13g2_dfrbp_2 | 0.889 | 11.4% | 12 |
| sg13g2_dfrbpq_1 | 0.852 | 14.1% | 12 |
| sg13g2_sdfbbp_1 | 0.813 | 14.6% | 20 |
| sg13g2_dlhq_1 | 0.906 | 7.9% | 6 |
| sg13g2_dllrq_1 | 0.857 | 14.1% | 10 |
| sg13g2_slgcp_1 | 0.866 | 17.9% | 4 |

Every kit timing arc of the six cells has its counterpart at every corner (`compare` lists no kit arc without one); OpenSTA and Yosys read all six files with no warning. Run before the delay decks' pre-edge slots were widened to 4x (commit after this report); at tt 1.20 V 25 C the widened slots move the six cells' 3234 delay and transition entries by a median 0.006%, worst 0.53% (the 2.8% effect was at 0.5 V -40 C).
