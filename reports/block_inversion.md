# Temperature inversion of the scan_regs block, tt

The supply at which `tests/cases/scan_regs.v` (with `scan_regs.sdc`: 4 ns clock, 0.5 ns I/O
delays) has its worst setup path as slow at -40 C as at 125 C, from OpenSTA with our Liberty
alone at each point (`zetherm block-inversion`), confirmed by transistor-level playback of the
limiting paths (`zetherm playback`). Measured 2026-12-17 on this machine; times in ns.

## Sweep

Our Liberty of the design's ten cells (full tables, every entry type) at tt, -40 C and 125 C,
at 1.10 and 1.30 V first, then at 1.15 and 1.20 V, where the first pair put every crossing
(linear between 1.10 and 1.30 V: 1.172, 1.127 and 1.210 V). 1.15 V lies 3 mV from the headline
crossing and 1.10 / 1.20 V 47 and 53 mV either side of it. A 1.25 V call was stopped after 32 of
its 130 decks once 1.15 and 1.20 V put every crossing below 1.20 V; nothing of it is used.

## Per point

Needed period = 4 ns - worst setup slack at 4 ns. At every point, in both scopes, the worst
slack is the same register-to-register path: u_icg GCLK -> u_ff3 (dfrbpq_1) Q -> u_lat0
(dllrq_1) D, a latch setup check where the latch opens on the clock's fall, so half the period
is in the needed period and its cold - hot difference is the path's arrival alone (no setup
time, no capture latency). Minimum period: OpenSTA re-timed at trial periods, I/O delays
fixed; it is set by u_sff0 -> nand -> inv -> mux -> u_sff1 D register to register, and by the
I/O path d1 -> nand -> inv -> mux -> u_sff1 D over all paths (the 0.5 ns input delay makes it
the slowest), at every point.

| V | T | needed period (u_ff3 -> u_lat0) | minimum period, reg to reg (u_sff0 -> u_sff1) | minimum period, all (d1 -> u_sff1, I/O) |
|---|---|---|---|---|
| 1.10 | -40 | 2.3354 | 0.7270 | 0.9147 |
| 1.10 | 125 | 2.3281 | 0.7205 | 0.8971 |
| 1.15 | -40 | 2.3013 | 0.6478 | 0.8700 |
| 1.15 | 125 | 2.3017 | 0.6595 | 0.8638 |
| 1.20 | -40 | 2.2735 | 0.5844 | 0.8333 |
| 1.20 | 125 | 2.2795 | 0.6080 | 0.8360 |
| 1.30 | -40 | 2.2313 | 0.4871 | 0.7787 |
| 1.30 | 125 | 2.2442 | 0.5283 | 0.7930 |

Cold - hot (ps; positive: -40 C is the slow end), and the limiting path is the same at both
ends at every supply:

| V | needed period | minimum period, reg to reg | minimum period, all |
|---|---|---|---|
| 1.10 | +7.3 | +6.5 | +17.6 |
| 1.15 | -0.4 | -11.6 | +6.3 |
| 1.20 | -6.0 | -23.6 | -2.8 |
| 1.30 | -12.9 | -41.2 | -14.3 |

## Crossing

Linear interpolation of cold - hot between adjacent swept supplies (a quadratic through 1.10,
1.15 and 1.20 V moves each by 2 mV or less):

- worst setup path at the SDC's period (needed period), both scopes: **1.147 V** (2.303 ns)
- minimum period, register to register: **1.118 V** (0.699 ns)
- minimum period, all paths: **1.185 V** (0.845 ns). Its terms cross apart: the arrival
  (0.5 ns + gates) at about 1.178 V, sdfbbp_1's setup for a falling D (0.2081 / 0.1973 ns at
  1.10 V, 0.1626 / 0.1638 ns at 1.20 V) at about 1.19 V.

So the block inverts over a band, 1.118-1.185 V: below it -40 C is the slow end of every
figure, above it 125 C. The cold-hot gaps stay small near the band (at most 17.6 ps at 1.10 V,
1.9% of 0.91 ns) and grow above it (register to register at 1.30 V: 0.5283 ns at 125 C against
0.4871 ns at -40 C, +8.5%).

## Playback

Arrival at the endpoint after the clock port's 50% point, OpenSTA against ngspice on the kit's
netlists (`zetherm playback --path ...`), cold - hot in ps:

| path | 1.10 V STA / ngspice | 1.15 V | 1.20 V | 1.30 V | crossing STA / ngspice |
|---|---|---|---|---|---|
| gated_ff_latch_rise (u_icg GCLK -> u_ff3 Q -> u_lat0 D) | +7.3 / +7.9 | -0.4 / +0.2 | -6.0 / -5.5 | -12.9 / -12.6 | 1.147 / 1.152 V |
| ff_gates_ff_rise (u_sff0 -> u_sff1 D) | +7.5 / +6.9 | -6.4 / -7.1 | -16.3 / -16.8 | -28.7 / -29.0 | 1.127 / 1.125 V |
| ff_gates_ff_fall (u_sff0 -> u_sff1 D) | +10.1 / +8.1 | -2.6 / -4.3 | -11.7 / -13.1 | -23.1 / -24.2 | 1.140 / 1.133 V |

At 1.10 and 1.20 V, the swept supplies either side of every crossing, ngspice gives the same
order as OpenSTA on every path, within 2.0 ps of OpenSTA's gap. At 1.15 V, 3 mV above the
headline crossing, the latch path's gap is under half a picosecond either way (OpenSTA -0.4,
ngspice +0.2 ps): ngspice puts that path's crossing 5 mV higher. Every arrival is within 0.8%
of ngspice (the launch clock's GCLK within 3.4%).

- gated_ff_latch_rise is the headline path itself, added to `tests/cases/scan_regs.paths.toml`
  (with its fall); its needed period is 2 ns plus this arrival, so the playback covers the
  whole figure.
- ff_gates_ff_rise is the register-to-register minimum-period path; the playback covers its
  arrival, not sdfbbp_1's setup time (-1.0 ps of the +6.5 ps at 1.10 V, -7.3 of -23.6 ps at
  1.20 V), which comes from the constraint tables.
- d1 -> u_sff1 D cannot be played back as the file describes paths: a path there is launched
  at a clock pin by the clock's edge, which is the only thing the measured edge may switch,
  and d1 is an input port launched 0.5 ns after it. ff_gates_ff_fall is the closest path that
  can be: the same nand0 -> inv0 -> mux0 -> u_sff1 D with the same transitions, entering nand0
  at A from u_sff0 rather than at B from d1. Its gate segment (u_sff0 Q -> u_mux0 X) has the
  same order in both tools: +4.6 / +3.6 ps at 1.10 V, -4.4 / -5.0 ps at 1.20 V.

## Commands and cost

```
C=sg13g2_sdfbbp_1,sg13g2_slgcp_1,sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_dllrq_1,sg13g2_dlhq_1,sg13g2_nand2_1,sg13g2_inv_1,sg13g2_mux2_1,sg13g2_buf_1
taskset -c 4,5 zetherm characterize --cells $C --corner tt --vdd 1.1,1.3 --temp=-40,125 --out A --jobs 2 --cache CACHE
taskset -c 4,5 zetherm characterize --cells $C --corner tt --vdd 1.15,1.2 --temp=-40,125 --out B --jobs 2 --cache CACHE
zetherm block-inversion --libs DIR --out REPORT.md          # DIR: the eight Liberty files of A and B
zetherm playback --lib LIB --path gated_ff_latch_rise --path ff_gates_ff_rise --path ff_gates_ff_fall --jobs 2 --cache CACHE
```

| run | decks | analyses | time points | ngspice CPU | wall (2 jobs, shared machine at load 4-18) |
|---|---|---|---|---|---|
| characterize 1.10, 1.30 V | 130 (+20 slew-scale) | 32474 (+295) | 7,006,946 (+66,418) | 9557 s (+70 s) | 5191 s (+36 s) |
| characterize 1.15, 1.20 V | 130 (+20, 10 cached) | 32612 (+238) | 6,993,853 (+52,839) | 10108 s (+70 s) | 5123 s (+61 s) |
| block-inversion, 8 points | - | - | - | - | 1.7 s (OpenSTA) |
| playback, 3 paths x 8 points | 24 | 24 | 6,768 | 114 s | 101 s |

A point of the ten cells costs about 2500 s of ngspice CPU and 1.75 million time points; a
deck spans the four points of its call, so a refinement pair of supplies is one call.
