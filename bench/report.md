# zetherm benchmark

Measured by bench/run.sh on 8 cores with --jobs 8, 2026-12-16. Wall times are whole runs of `zetherm characterize` (fresh cache unless said).

| job | wall s | ngspice CPU s | zetherm own CPU, % of ngspice |
|---|---|---|---|
| dfrbpq_1 full arc set, tt 1.2 V 25 C, in-session loop | 41.5 | 280.8 | 0.11% |
| the same, cached re-run | 0.05 | 0 | - |
| the same, one ngspice process per (point, entry) | 80.9 | 636.6 | 0.09% |
| six first-release cells, tt 1.2 V 25 C | 288.9 | 2249.1 | 0.10% |

In-session loop against one process per point: 1.95x faster in wall time, 2.27x less ngspice CPU.

Transient runs per delay-table entry (3 scouts per point and stimulus included): in-session 1.06, one process per entry 5.68.
Bisection simulations per constraint entry (after calibration; both ends re-simulated): in-session 5.9, one process per entry 8.4.

Run on this machine's 8 cores with nothing else running (the deck order is by estimated cost,
so the constraint and input-power decks start first). Against the issue's marks: own overhead
0.09-0.11% of ngspice time (mark: under 5%, met); dfrbpq_1 full arc set 41.5 s (mark: under
60 s, met); six cells 288.9 s (mark: under 5 minutes, met); in-session loop 1.95x faster in
wall time and 2.27x less ngspice CPU than one process per (point, entry) (mark: 3x, not met).
Why not: 75% of the in-session CPU is constraint bisection, where the per-entry process
repeats the same search with only a wider first bracket and its own calibration (8.4 against
5.9 simulations per entry); the delay tables, where the per-entry process pays 5.7 runs per
entry against 1.06, are a quarter of the work. CPU seconds under 8 concurrent ngspice
processes vary by up to 30% between runs of the same job on this machine (246.7 s and
280.8 s for the in-session dfrbpq_1 job, 636.6 s and 884.5 s for the per-entry one, the first of each pair from a probe run just before this one).
