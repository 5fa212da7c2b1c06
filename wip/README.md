# Work in progress, not merged

`i15-power.patch`: issue 15's internal-power part (the `fall_power` definition fixed to the
README's VDD energy, its window widened until the energy settles, the rising load's charge
taken from the run; `check`'s independent power decks `templates/check_power.sp`, their rows
joining the judged entry types; the x2 and rise/fall-swap power faults; reports/kit_corners.md
power rerun, made before the constraint, leakage and ledger changes). It is a diff against
main as of the commit that adds this file: `git apply wip/i15-power.patch` applies it cleanly.

Measured with it applied (`bash bench/ci.sh 0,1`, clean clone, 2 cores, quiet machine,
2026-12-17, `ci_report_with_power.md` beside this file): every stage passes, 3391 s, and the
run accepts 4619311 ngspice time points against 3839696 without it (+20%: the sign-off sample
+213675, the kit corners +111954, the check's power decks +301986, the faults +78926, the fit
grid and unseen points +61544). The CI budget by count (spec `ci.time_points`) is 4100000:
60 minutes on 2 cores at the slowest rate measured. So it does not fit yet: it needs about
520000 time points bought back, plus margin. Where they are: the constraint decks are 832836 of
the sign-off sample's 1696082 points and 59% of its ngspice CPU (issue 17's search at 3
simulations per entry instead of 5.7 would save about 40% of them); sampling the kit-corner
stage's tables (501262 points) would save most of that stage but weaken its medians.
