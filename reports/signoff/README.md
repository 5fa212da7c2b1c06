# Sign-off of scan_regs (sample)

`signoff.md` is one run of `zetherm signoff --libs DIR --out DIR --jobs 8` (2026-12-17, 8 cores),
with DIR holding our Liberty at tt 1.2 V 25 C (every described cell) and at tt 0.55 V -40 C (the
design's 11 cells). The second point is timed with `tests/cases/scan_regs_0p55V_m40C.sdc`, whose
clock and I/O delays were set from delays measured at that point (the rule is written in it).
The layout's files are flow outputs and are not committed.
