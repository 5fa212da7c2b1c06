# zetherm benchmark

Measured by bench/run.sh on 6 cores with --jobs 6, 2026-12-16. Wall times are whole runs of `zetherm characterize` (fresh cache unless said).

| job | wall s | ngspice CPU s | zetherm own CPU, % of ngspice |
|---|---|---|---|
| dfrbpq_1 full arc set, tt 1.2 V 25 C, in-session loop | 62.9 | 259.7 | 0.14% |
| the same, cached re-run | 0.02 | 0 | - |
| the same, one ngspice process per (point, entry) | 134.3 | 670.5 | 0.13% |
| six first-release cells, tt 1.2 V 25 C | 323.6 | 1742.0 | 0.10% |

In-session loop against one process per point: 2.14x faster in wall time, 2.58x less ngspice CPU.

Transient runs per delay-table entry (3 scouts per point and stimulus included): in-session 1.06, one process per entry 5.68.
Bisection simulations per constraint entry (after calibration; both ends re-simulated): in-session 5.9, one process per entry 8.4.

Run pinned to 6 of the machine's 8 cores (`taskset -c 2-7`) while CI used the other two.
Against the issue's marks: own overhead 0.10-0.14% of ngspice time (mark: under 5%); in-session
loop 2.14x faster in wall time and 2.58x less CPU than one process per entry (mark: 3x, not
met); dfrbpq_1 full arc set 62.9 s on 6 cores (mark: under 60 s on 8); six cells 323.6 s on 6
cores (mark: under 5 minutes on 8). Neither wall mark was measured on 8 idle cores.
