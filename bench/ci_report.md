# The CI sample on 2 cores

`bash bench/ci.sh 0,1` on commit 0b3006e, started 2026-12-17T14:23Z: a clean clone, CI=true, an empty HOME, `taskset -c 0,1` (8 cores on the machine). Exit status 0.

| stage | ngspice processes | analyses | time points | ngspice CPU s | wall s |
|---|---:|---:|---:|---:|---:|
| build | 0 | 0 | 0 | 0 | 227 |
| unit and integration tests | 1006 | 346 | 75929 | 63 | 145 |
| characterise the sign-off sample (11 cells) at tt 1.20 V 25 C | 134 | 8206 | 1776015 | 1570 | 787 |
| characterise dfrbpq_1 delay arcs at the kit's five other corners (3x3 entries) | 12 | 230 | 114356 | 95 | 48 |
| kit comparison at the six corners (limits: spec compare.*) | 0 | 0 | 0 | 0 | 1 |
| OpenSTA and Yosys read every Liberty written | 0 | 0 | 0 | 0 | 0 |
| sign-off: OpenSTA, SDF, Yosys mapping, path playback, design power (limits: spec playback.path_worst, playback.power_total) | 7 | 7 | 12156 | 110 | 95 |
| layout spine: flow, DRC, LVS, SPEF and STA of scan_regs at tt 1.20 V 25 C | 0 | 0 | 0 | 0 | 183 |
| layout spine: planted misses (missing cell, unclocked register, swapped LVS pins, drawn DRC violation) | 0 | 0 | 0 | 0 | 11 |
| check every arc of the sign-off library | 940 | 1173 | 684640 | 542 | 277 |
| planted entry-type faults in the sign-off library | 12 | 12 | 4826 | 6 | 8 |
| planted faults | 150 | 474 | 501016 | 310 | 179 |
| characterise the fit's training grid (dfrbpq_1 delay arcs, 0.45-1.2 V x -40/25/125 C, 3x3 entries) | 25 | 1057 | 430492 | 365 | 201 |
| fit | 0 | 0 | 0 | 0 | 2 |
| characterise the unseen points directly (3x3 entries) | 5 | 95 | 41525 | 35 | 22 |
| fit against direct runs at unseen points (limit: spec verify.unseen_worst), its Liberty read by OpenSTA and Yosys | 0 | 0 | 0 | 0 | 0 |
| energy: 50-stage inverter chain, Vmin model against sweep | 14 | 136 | 149991 | 296 | 158 |
| Monte Carlo: 50 samples, seed 1, report identical to tests/cases/mc_tt_n50_s1.md | 6 | 153 | 155142 | 302 | 182 |
| CI budget (limit: spec ci.time_points) | 0 | 0 | 0 | 0 | 0 |
| total | 2311 | 11889 | 3946088 | 3693 | 2526 |

Correlation with the stage wall time over the 11 stages that ran ngspice: processes r = 0.131, analyses r = 0.960, time points r = 0.969 (ngspice CPU, information: r = 0.989).
Those stages: 2102 s for 3946088 time points, 533 us per time point; the stages without ngspice: 424 s.

== all stages passed in 2526 s
