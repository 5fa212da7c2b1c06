# Work in progress

Merged on branch `i22-power`, by hand with main's constraint, leakage, capacitance and structure
checks, entry-type faults and ledger; the patch stays here as the record. CI has not been
measured with it: the budget concern below still stands.

`i15-power.patch`: issue 15's internal-power part (the `fall_power` definition fixed to the
README's VDD energy, its window widened until the energy settles, the rising load's charge
taken from the run; `check`'s independent power decks `templates/check_power.sp`; the x2 and
rise/fall-swap power faults; reports/kit_corners.md power rerun). It is a diff against e7afddb,
to be applied with `git apply --3way` and merged by hand with check.rs, faults.rs, spec.rs and
limits.toml, which moved since.

Why it was held back: its delay decks cost 19% more ngspice CPU (six cells at tt 1.2 V 25 C: 387 to
461 s) and the check adds about 140 s of CPU at tt 1.2 V 25 C. CI on 2 cores measured 3263-3400 s
against its 3600 s budget without it; the delay decks run in four CI stages (all cells, kit
corners, faults, fit grid), so it would push CI past the budget. It needs issue 17's cheaper
constraint search (or a cheaper delay-deck window) first. Its measured figures are in the stop
note of 2026-12-17.
