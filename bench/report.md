# zetherm benchmark

Measured by bench/run.sh on 8 cores with --jobs 8, 2026-12-16. Wall times are whole runs of `zetherm characterize` (fresh cache unless said).

| job | wall s | ngspice CPU s | zetherm own CPU, % of ngspice |
|---|---|---|---|
| dfrbpq_1 full arc set, tt 1.2 V 25 C, in-session loop | 37.1 | 278.1 | 0.11% |
| the same, cached re-run | 0.06 | 0 | - |
| the same, one ngspice process per (point, entry) | 95.7 | 754.8 | 0.11% |
| six first-release cells, tt 1.2 V 25 C | 181.8 | 1434.0 | 0.08% |

In-session loop against one process per point: 2.58x faster in wall time, 2.71x less ngspice CPU.

Transient runs per delay-table entry (3 scouts per point and stimulus included): in-session 1.06, one process per entry 5.68.
Bisection simulations per constraint entry (after calibration): in-session 5.7, one process per entry 8.4.

ngspice CPU seconds by deck kind, in-session: delay 70.9, constraint 162.7, input power 38.0, leakage 5.8, capacitance 0.7.
The same, one process per (point, entry) (an input-power entry is one case at one slew, a leakage entry one state): delay 405.2, constraint 286.9, input power 50.0, leakage 11.5, capacitance 1.1.

Run on this machine's 8 cores with nothing else running. Against the issue's marks: own
overhead 0.08-0.11% of ngspice time (mark: under 5%, met); dfrbpq_1 full arc set 37.1 s (mark:
under 60 s, met); six cells 181.8 s (mark: under 5 minutes, met); in-session loop against one
process per (point, entry): 2.58x faster in wall time and 2.71x less ngspice CPU (mark: 3x,
not met in this run). The run before this one (before the split of single-point decks into
halves, same search): 3.15x less CPU, 2.31x wall (51.9 s against 119.9 s). CPU seconds of the
same job differ by 20-45% between runs on this VM (per-entry baseline 926.5 s, then 754.8 s;
in-session 294.1 s, then 278.1 s), so the CPU ratio moves by about as much as the margin to
3x. By kind, the in-session loop saves 5.7x on delay tables, 1.8x on constraints (5.7
against 8.4 simulations per entry, plus the baseline's calibration and process start) and
1.3x on input power; constraints are 58% of the in-session CPU.
