# The CI sample on 2 cores

`bash bench/ci.sh 0,1` on commit 6e6ed02, started 2026-12-17T08:36Z: a clean clone, CI=true, an empty HOME, `taskset -c 0,1` (8 cores on the machine). Exit status 0.

| stage | ngspice processes | analyses | time points | ngspice CPU s | wall s |
|---|---:|---:|---:|---:|---:|
| build | 0 | 0 | 0 | 0 | 308 |
| unit and integration tests | 1006 | 338 | 68171 | 66 | 170 |
| characterise the sign-off sample (11 cells) at tt 1.20 V 25 C | 134 | 7999 | 1696082 | 2159 | 1087 |
| kit comparison of the sign-off sample (limits: spec compare.*) | 0 | 0 | 0 | 0 | 0 |
| characterise dfrbpq_1 delay arcs at the kit's five other corners | 12 | 803 | 389308 | 386 | 197 |
| kit comparison at the six corners (limits: spec compare.*) | 0 | 0 | 0 | 0 | 1 |
| OpenSTA and Yosys read every Liberty written | 0 | 0 | 0 | 0 | 0 |
| sign-off: OpenSTA, SDF, Yosys mapping, path playback (limit: spec playback.path_worst) | 6 | 6 | 2172 | 23 | 15 |
| layout spine: flow, DRC, LVS, SPEF and STA of scan_regs at tt 1.20 V 25 C | 0 | 0 | 0 | 0 | 281 |
| layout spine: planted misses (missing cell, unclocked register, swapped LVS pins, drawn DRC violation) | 0 | 0 | 0 | 0 | 19 |
| check every arc of the sign-off library | 821 | 1054 | 503366 | 639 | 327 |
| planted entry-type faults in the sign-off library | 12 | 12 | 4826 | 8 | 9 |
| planted faults | 104 | 416 | 425233 | 341 | 202 |
| characterise the fit's training grid (dfrbpq_1 delay arcs, 0.45-1.2 V x -40/25/125 C, 3x3 entries) | 25 | 1002 | 405252 | 385 | 211 |
| fit | 0 | 0 | 0 | 0 | 4 |
| characterise the unseen points directly (3x3 entries) | 5 | 92 | 40153 | 53 | 33 |
| fit against direct runs at unseen points (limit: spec verify.unseen_worst), its Liberty read by OpenSTA and Yosys | 0 | 0 | 0 | 0 | 0 |
| energy: 50-stage inverter chain, Vmin model against sweep | 14 | 136 | 149991 | 450 | 237 |
| Monte Carlo: 50 samples, seed 1, report identical to tests/cases/mc_tt_n50_s1.md | 6 | 153 | 155142 | 415 | 250 |
| CI budget (limit: spec ci.time_points) | 0 | 0 | 0 | 0 | 0 |
| total | 2145 | 12011 | 3839696 | 4925 | 3351 |

Correlation with the stage wall time over the 11 stages that ran ngspice: processes r = 0.080, analyses r = 0.963, time points r = 0.967 (ngspice CPU, information: r = 0.992).
Those stages: 2738 s for 3839696 time points, 713 us per time point; the stages without ngspice: 613 s.

== all stages passed in 3351 s
