# zetherm benchmark

Measured by bench/run.sh on 8 cores with --jobs 8, 2026-12-16. Wall times are whole runs of `zetherm characterize` (fresh cache unless said).

| job | wall s | ngspice CPU s | zetherm own CPU, % of ngspice |
|---|---|---|---|
| dfrbpq_1 full arc set, tt 1.2 V 25 C, in-session loop | 51.9 | 294.1 | 0.17% |
| the same, cached re-run | 0.04 | 0 | - |
| the same, one ngspice process per (point, entry) | 119.9 | 926.5 | 0.13% |
| six first-release cells, tt 1.2 V 25 C | 233.2 | 1812.0 | 0.10% |

In-session loop against one process per point: 2.31x faster in wall time, 3.15x less ngspice CPU.

Transient runs per delay-table entry (3 scouts per point and stimulus included): in-session 1.06, one process per entry 5.68.
Bisection simulations per constraint entry (after calibration): in-session 5.2, one process per entry 8.4.

ngspice CPU seconds by deck kind, in-session: delay 84.7, constraint 161.6, input power 40.7, leakage 6.0, capacitance 1.1.
The same, one process per (point, entry) (an input-power entry is one case at one slew, a leakage entry one state): delay 499.3, constraint 340.0, input power 69.0, leakage 17.1, capacitance 1.1.

Run on this machine's 8 cores with nothing else running. Against the issue's marks: own
overhead 0.10-0.17% of ngspice time (mark: under 5%, met); dfrbpq_1 full arc set 51.9 s (mark:
under 60 s, met); six cells 233.2 s (mark: under 5 minutes, met); the in-session loop takes
3.15x less ngspice CPU than one process per (point, entry) (mark: 3x, met in CPU) but is only
2.31x faster in wall time (not met in wall time). Why the wall ratio is lower: one point of
one cell is 15 decks on 8 cores, and the longest (a 16-entry constraint table, the
input-power deck) set the end, while the baseline's 359 one-entry decks pack the cores
evenly. By kind, the in-session loop saves 5.9x on delay tables, 2.1x on constraints (5.2
against 8.4 simulations per entry, plus the baseline's calibration and process start per
entry) and 1.7x on input power. This run's CPU seconds are 20-45% above an idle run of the
same jobs an hour earlier (243.4 s in-session, 629.6 s per entry: 2.59x, before the slope
step of the constraint search); under this VM, CPU time per job varies that much.
