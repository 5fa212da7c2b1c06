# The CI sample on 2 cores

`bash bench/ci.sh 0,1` on commit bdc1824, started 2026-12-17T09:32Z: a clean clone, CI=true, an empty HOME, `taskset -c 0,1` (8 cores on the machine). Exit status 0.

| stage | ngspice processes | analyses | time points | ngspice CPU s | wall s |
|---|---:|---:|---:|---:|---:|
| build | 0 | 0 | 0 | 0 | 232 |
| unit and integration tests | 1001 | 376 | 79701 | 73 | 152 |
| characterise the sign-off sample (11 cells) at tt 1.20 V 25 C | 134 | 8833 | 1909757 | 2019 | 1079 |
| kit comparison of the sign-off sample (limits: spec compare.*) | 0 | 0 | 0 | 0 | 1 |
| characterise dfrbpq_1 delay arcs at the kit's five other corners | 12 | 1060 | 501262 | 517 | 264 |
| kit comparison at the six corners (limits: spec compare.*) | 0 | 0 | 0 | 0 | 0 |
| OpenSTA and Yosys read every Liberty written | 0 | 0 | 0 | 0 | 1 |
| sign-off: OpenSTA, SDF, Yosys mapping, path playback (limit: spec playback.path_worst) | 6 | 6 | 2172 | 26 | 19 |
| layout spine: flow, DRC, LVS, SPEF and STA of scan_regs at tt 1.20 V 25 C | 0 | 0 | 0 | 0 | 285 |
| layout spine: planted misses (missing cell, unclocked register, swapped LVS pins, drawn DRC violation) | 0 | 0 | 0 | 0 | 18 |
| check every arc of the sign-off library | 1019 | 1252 | 805352 | 827 | 421 |
| planted entry-type faults in the sign-off library | 12 | 12 | 4826 | 8 | 10 |
| planted faults | 150 | 485 | 504159 | 343 | 200 |
| characterise the fit's training grid (dfrbpq_1 delay arcs, 0.45-1.2 V x -40/25/125 C, 3x3 entries) | 25 | 1137 | 462104 | 432 | 236 |
| fit | 0 | 0 | 0 | 0 | 4 |
| characterise the unseen points directly (3x3 entries) | 5 | 103 | 44845 | 52 | 33 |
| fit against direct runs at unseen points (limit: spec verify.unseen_worst), its Liberty read by OpenSTA and Yosys | 0 | 0 | 0 | 0 | 1 |
| energy: 50-stage inverter chain, Vmin model against sweep | 14 | 136 | 149991 | 389 | 205 |
| Monte Carlo: 50 samples, seed 1, report identical to tests/cases/mc_tt_n50_s1.md | 6 | 153 | 155142 | 382 | 230 |
| CI budget (limit: spec ci.time_points) | 0 | 0 | 0 | 0 | 0 |
| total | 2384 | 13553 | 4619311 | 5069 | 3391 |

Correlation with the stage wall time over the 11 stages that ran ngspice: processes r = 0.129, analyses r = 0.957, time points r = 0.975 (ngspice CPU, information: r = 0.994).
Those stages: 2849 s for 4619311 time points, 617 us per time point; the stages without ngspice: 542 s.

== all stages passed in 3391 s
