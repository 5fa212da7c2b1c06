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

Internal and leakage power against the kit at tt 1.20 V 25 C (report only, no pass mark):

| cell | internal power median abs. rel. error | entries | cell_leakage_power ours/kit | state leakage median abs. rel. error | states |
|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 82.7% | 504 | 0.889 | 11.4% | 12 |
| sg13g2_dfrbpq_1 | 30.4% | 357 | 0.852 | 14.1% | 12 |
| sg13g2_sdfbbp_1 | 14.9% | 854 | 0.813 | 14.6% | 20 |
| sg13g2_dlhq_1 | 38.9% | 266 | 0.906 | 7.9% | 6 |
| sg13g2_dllrq_1 | 209.6% | 378 | 0.857 | 14.1% | 10 |
| sg13g2_slgcp_1 | 45.9% | 154 | 0.866 | 17.9% | 4 |


Every kit timing arc of the six cells has its counterpart at every corner (`compare` lists no kit arc without one); OpenSTA and Yosys read all six files with no warning. Run before the delay decks' pre-edge slots were widened to 4x (commit after this report); at tt 1.20 V 25 C the widened slots move the six cells' 3234 delay and transition entries by a median 0.006%, worst 0.53% (the 2.8% effect was at 0.5 V -40 C).
