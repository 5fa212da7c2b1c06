# zetherm

```
cargo run --release -- characterize
bash scripts/test.sh
```

The first command characterises every cell described under `cells/` at the kit's typical
point (mos_tt, 1.20 V, 25 C) and writes `out/sg13g2_zetherm_tt_1p20V_25C.lib` plus a run
report `out/zetherm_run.md`; OpenSTA and Yosys read the file back before the command returns.
The second runs the unit and integration tests, then the fixed ngspice sample that CI runs on
every landing (`.ci/run` installs what a fresh machine lacks and calls it), printing the time
of each stage.

`zetherm` re-characterises IHP SG13G2 standard cells with ngspice at the (process, supply,
temperature) points its user names and writes one Liberty file per point, for timing sign-off
where linear `k_volt`/`k_temp` derating and interpolation between the kit's six corners are
wrong: near threshold, where on-current turns exponential in Vdd, and wherever temperature
inversion makes the cold corner the slow one.

It needs the IHP kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), ngspice 45 (OSDI), OpenSTA
(`sta`) and Yosys. It sets `PDK=ihp-sg13g2` for every ngspice run itself (the environment's PDK
variable names another kit) and copies the kit's `.spiceinit` beside each deck.

## Commands

| command | what it does |
|---|---|
| `zetherm characterize [--cells a,b] [--corner tt] [--vdd 0.5,1.2] [--temp -40,25,150]` | one Liberty per (V, T): `sg13g2_zetherm_<corner>_<V>V_<T>C.lib` (`1p20V`, `m40C`) |
| `zetherm characterize --kit-corners` | the kit's six corners: tt 1.20/1.50 V 25 C, ss 1.08/1.35 V 125 C, ff 1.32/1.65 V -40 C |
| `zetherm characterize --points points.toml` | `[[point]] corner = "tt", vdd = 0.5, temp = -40` entries |
| `zetherm compare --lib OURS.lib [--kit-lib K.lib] [--max-median F]` | our tables against the kit's shipped tables of the same corner, entry by entry at the kit's index values (a table written with `--sample-axes` at the entries it holds): Markdown and CSV beside the library (`--lib` given several times, e.g. once per kit corner, judges them all at once, each against its own kit library or the `--kit-lib` paired with it in order, and fails naming every library that fails); fails unless, per cell, the median delay error and the median transition error are each within `compare.kit_median_plain` (or `--max-median`) and the median constraint error within `compare.constraint_median_of_clock_to_output` of the cell's clock-to-output delay (spec/limits.toml) |
| `zetherm tool-check FILES...` | OpenSTA and Yosys read the files with no `Warning`/`Error` line |
| `zetherm check --lib FILE` | every arc against independent references: the cell files (type, sense), the kit's tables at its corners (median at most 25%), direct spot runs of `templates/spot.sp` at three entries of every delay and transition table (worst at most 5%), every combinational `function` against a DC truth table, and independent simulations of every other entry type (constraints and pulse widths by a search of its own, leakage per state by a DC operating point, pin capacitance by charge, output and `when` input internal power by runs of `templates/check_power.sp` at two entries of every table, structure against the indices and cell files), each type with its tolerance in spec/limits.toml; prints each row in or out and per type the worst error and the margins of a x2 and a swap; writes `<lib>.check.md` (`--constraint-entries 1..3`) |
| `zetherm faults` | plants each listed fault and requires `check` to catch it on its own arc (see below) |
| `zetherm fit --libs DIR --out FIT.json` | fits every table entry against V and T, with each arc's temperature-inversion voltage ([docs/fit.md](docs/fit.md)) |
| `zetherm inversion --fit FIT.json [--slew NS] [--load PF] [--cells a,b] [--direct CSV,..] [--out DIR]` | per arc, at a fixed input slew and load (default the kit's middle index values), the supply where dD/dT = 0 at 25 C and the supply where the -40 C and 125 C delays cross, each with its stated uncertainty, the worst temperature at each supply, and the same along the cell's own slew (middle entry); with `--direct`, every voltage against a `direct-sweep` CSV, failing outside its uncertainty ([docs/fit.md](docs/fit.md)) |
| `zetherm direct-sweep --cell C --pin P --related R [--timing-type T] [--when W] --slew NS --load PF [--corner tt] (--vdd V1,V2,... \| --vdd-from A --vdd-to B --vdd-step S) [--temp=-40,15,25,35,125] --out FILE.csv [--report FILE.md]` | one arc at one (slew, load), run directly with `check`'s spot deck at every (V, T): a CSV row per (table, V, T), and per cell_rise/cell_fall the supplies where dD/dT = 0 at 25 C and where D(-40 C) = D(125 C), and where a temperature inside -40..125 C is slower than both ends ([below](#direct-sweep-of-one-arc)) |
| `zetherm liberty-from-fit --fit FIT.json --corner tt --vdd V --temp T --out DIR` | a Liberty at a point the fit never saw, from the fit alone |
| `zetherm verify --fit FIT.json --vdd ... --temp ...` | the fit's Liberty against direct characterisation at those points, beside k-factor derating and corner interpolation of the kit's tables, with histograms (`--constraints-only`, `--independent-from DIR`: see docs/fit.md) |
| `zetherm playback --lib FILE [--path NAME]` | OpenSTA path delays of the scan design against transistor-level ngspice runs of the same paths (every path of `tests/cases/scan_regs.paths.toml`, or the named ones) ([docs/playback.md](docs/playback.md)) |
| `zetherm block-inversion --libs DIR [--design scan_regs] --out REPORT.md` | OpenSTA with each Liberty of DIR alone (one corner, each supply at -40 C and 125 C): register-to-register and all-path worst setup path at the SDC's period, its slack and needed period, and the minimum period; per supply the slower end, and the supply where the two ends are equal ([below](#fit-against-v-and-t), [reports/block_inversion.md](reports/block_inversion.md)) |
| `zetherm power-playback --lib FILE [--design V] [--sdc S] [--cycles N] [--seed S] [--out DIR]` | OpenSTA `report_power` of the scan design with the activity of one ngspice run of fixed vectors, against that run's supply power; fails outside `playback.power_total` (10%, issue 15) ([below](#design-power-playback)) |
| `zetherm signoff [--libs DIR] [--out DIR]` | the layout spine of scan_regs: the flow, the kit's DRC and LVS, OpenSTA on the routed netlist with its SPEF and our Liberty alone at every Liberty of `--libs` ([below](#the-layout-spine)) |
| `zetherm energy chain` / `zetherm energy ffbank` | minimum-energy supply of a 50-stage inverter chain and of a flop bank ([reports/energy/README.md](reports/energy/README.md)) |
| `zetherm mc --samples N --seed S [--vdd 0.18,0.21,0.25] [--temp 25] [--variation mismatch\|global] [--paths 1,100]` | Monte Carlo of the 50-stage chain: delay and leakage spread, A_stat, Vmin,stat ([below](#zetherm-mc), [reports/mc/](reports/mc/README.md)) |
| `zetherm mc ... --expect REPORT.md` | the same, failing unless the report repeats REPORT.md byte for byte (the fixed-seed gate CI runs) |
| `zetherm spec [KEY]` | a value of spec/limits.toml by its dotted key (`ci.minutes`), or the whole file |
| `zetherm ci-budget --ledger L [--stage-times T] [--seconds N]` | the CI budget by count: prints each stage's ngspice processes, analyses, accepted time points, ngspice CPU and wall time, and fails when the ledger's time points exceed `ci.time_points`; wall time is printed, never judged ([below](#ci-budget-by-count)) |

Common options: `--jobs N` (ngspice processes at once, default all cores), `--cache DIR`
(default `.zetherm/cache`, or `$ZETHERM_CACHE`), `--out DIR`, `--pushout 0.1` (constraint
criterion), `--netlist FILE` (a cell netlist to use instead of the kit's).

Accepted points: supplies 0.35 V to 1.65 V, temperatures -55 C to 175 C, corners tt, ss, ff,
sf, fs (the `mos_*` sections of `cornerMOSlv.lib`). Anything else is refused with the allowed
range. A temperature outside -40 C to 125 C (the models' qualified range) is characterised but
flagged as extrapolating in three places: a warning on stderr, an `EXTRAPOLATED:` sentence in
the Liberty header `comment`, and a line in the run report. Supplies outside the kit's corner
supplies (1.08 V to 1.65 V) are flagged the same way.

## What is not met yet, and the limits

- **[UNMET.md](UNMET.md)** is the one list of every figure the project does not meet yet and
  every part of the specification not built yet (each kit cell `cells/` does not describe is a row of its
  own), with the target, the value measured now and the command that measures it. CI prints it
  at the end of every run, pass or fail, under `== unmet (N rows)`. Nothing else is skipped: CI
  runs every ignored test by name, and no check warns instead of failing. No release is cut while
  the list holds a row: `bash scripts/release.sh` refuses.
- **[spec/limits.toml](spec/limits.toml)** is the one place for every pass/fail limit and spec
  value (kit-comparison medians, the unseen-point and path limits, `check`'s spot tolerance, the
  constraint-bound terms, the Vmin agreement, Monte Carlo samples, accepted and qualified ranges,
  pushout, the CI budget, the SDC values of tests/cases, derates, corner-RC pairs), each with the
  words of the specification or README that set it, or the measured reason for a bound of our own. The
  code reads it (compiled in); scripts ask `zetherm spec KEY`. `tests/spec.rs` holds each value to
  its source and to the SDC and Tcl files used, so that editing either side alone fails.
- **Every gate is shown to fail**: `cargo test past_limit` runs cases just past each limit, on
  each side and for each kind a gate judges (built from scaled copies of
  `tests/cases/gate_sample_tt_1p20V_25C.lib`, no new simulation), and `cargo test within_limit`
  the cases just inside, which pass. A gate that judges several items at once also has
  `past_limit_one_<item>_*` / `within_limit_one_<item>_*` cases, where one item alone is moved
  just past (or just inside) while every other passes, for each side and each term of its
  verdict: `check` over cells and entry types (tests/gates_check.rs), `compare` over cells and
  over the six kit corners (`compare --lib A --lib B ...`, one verdict naming each library that
  fails) (tests/gates_compare.rs), `verify` over its unseen points (tests/gates_verify.rs), the
  spine's STA over corners and check kinds and its DRC over rules and layers
  (tests/gates_signoff.rs), `tool-check` over several files (tests/gates_tools.rs), and the CI
  budget over stages (tests/ci_budget.rs).

## How a cell is described

Everything particular to a cell lives in one file, `cells/<cell>.toml`; Rust knows kinds of
measurement, never particular cells, so a seventh cell of a known kind is a new file only.
A cell file holds:

- `[[pins]]` with `direction`, `function`, `clock` and further Liberty attributes;
  `[[storage]]`: the `ff`, `latch` or `statetable` group;
- `[[stimulus]]`: a delay measurement. `init` sets every input at t = 0 (the DC operating point
  settles the cell there), each entry of `steps` is applied one slot later at the smallest
  table slew, then `edge` switches one input at the entry's slew while the probes' outputs
  drive the entry's load. Delay and transition of each probe are measured.
- `[[timing]]`: a Liberty timing group (`pin`, `related_pin`, `timing_type`, `timing_sense`,
  `when`, `sdf_cond`) whose `cell_rise`/`cell_fall` name a `stimulus.PIN` and whose
  `rise_constraint`/`fall_constraint` name a constraint search;
- `[[constraint]]`: a search (see below); `[[capacitance]]`, `[[input_power]]` (with the
  Liberty `when` and the edge that moves an output, if one does) and `[[leakage]]` (one state
  each, with its `when`): the states in which those are measured.

The cell file is checked when loaded (every stimulus sets every input, every reference
resolves, a timing group's stimulus really switches its related pin and moves its pin the
right way).

## How each number is measured

All numbers come from this project's own ngspice runs on the kit's plain (unextracted) cell
netlists. The kit's Liberty is read at run time for its header conventions (thresholds, slew
derate, units, table templates, index values) and, in `compare`, as a reference; none of its
tables is written into our output.

- **Decks.** Templates in `templates/` (`delay.sp`, `constraint.sp`, `pincap.sp`,
  `inpower.sp`, `leakage.sp`, sharing `common_head.sp` and `common_control.sp`) are filled by
  `src/deck/`. One deck covers one cell, one measurement and one process corner: it loads the
  models once (`.lib cornerMOSlv.lib mos_<corner>`) and loops over every operating point
  (`alter vsupply`, `option temp`), slew and load inside that ngspice session, measuring each
  with `meas` and appending a line to `results.txt`. Inputs are 0..1 PWL sources scaled by the
  live supply through B-sources, so one `alter` moves every level. A deck loops over at most
  four operating points of one call. A run of fewer than 16 constraint tables (one cell at one
  point) splits each 2-D constraint table into two decks of half its rows and the input-power
  cases into two decks, so the longest deck does not set the wall time (a fixed rule, not from
  `--jobs`, so cache keys do not depend on the machine).
- **Time window and step.** For each point, three scout runs (fastest entry, slowest load,
  slowest entry) fix the time scale; every table entry then gets its own slot length, window
  and maximum step from them, and the window widens (x4) if the edge did not complete. A fixed
  window or step gives wrong transitions at low supply. Integration is gear with
  `reltol=1e-4 trtol=0.05`: on dfrbpq_1 at 1.2 V this puts delay within 0.05% and transition
  within 0.8% of a 0.25 ps fixed-step run with 15-40x fewer time points.
- **Delay and transition** use the header's thresholds (50% for delay, 20-80% for transition,
  `slew_derate_from_library` 1). Each input edge is a linear ramp of full length
  slew x derate / 0.6. The output must end at its new rail or the point fails.
- **Failures.** A failed `meas` leaves a sentinel (-1) that is never accepted; a window that
  cannot be made to fit, a transient that does not converge, or a search that cannot bracket
  its answer writes a `FAIL` line. Each becomes an error naming the cell, arc, operating point,
  table entry and deck path. No default value is ever written.
- **Constraints** (setup, hold, recovery, removal, non_seq_setup/hold, min_pulse_width) are
  found by bisection inside the ngspice session (`templates/constraint.sp`, a state machine in
  the control language). The constrained edge sits `x` before or after the reference edge
  (50% points). `pushout`: the output transition must happen, with its delay at most
  (1 + pushout) times the relaxed delay (default 10%, `--pushout`), and the output must end at
  its new level. `stay`: the output must never make the wrong transition (used where the
  correct behaviour is no output change: removal, hold of a latch or clock gate,
  non_seq_hold); its window runs 30 time scales past the last edge, since near the boundary
  a flop resolves slowly (dfrbpq_1 removal at tt 0.55 V -40 C: the wrong capture 124 ns after
  the clock, 25 time scales). A calibration run at the relaxed (or failing) offset gives the time scale
  (a pushout calibration runs again when its slots were under half as long as the ones it
  sizes; a stay check's time scale runs from the 50% point of the last edge before the wrong
  transition, never including the offset or half a ramp); the bracket starts from the neighbouring entry's answer, extrapolated
  bilinearly (along the first row and column widened by 5% of the change in ramp), and widens
  until one end passes and one fails. A pushout probe also measures how far its delay is from
  the criterion: the next entry first probes its guess and steps along the previous entry's
  slope, and inside a bracket whose ends both measured a delay the next probe is the regula
  falsi point (Illinois), else the middle. The search stops when the bracket is narrower than
  max(1 ps, 1% of the value), the 1 ps scaled by the point's relaxed delay (a stay: the
  delay of its wrong transition) over 100 ps; both
  ends were simulated in the search, and the reported value is the passing end.
  The number of simulations per entry is in the run report. Constraint tables have their own
  axes (constrained-pin x related-pin transition, 4x4 like the kit); a pulse width is 1-D, and
  a pulse narrower than its own two half-ramps never reaches full swing, so that is the
  search floor (entries that pass at it are reported as ramp-limited, as the kit's are).
  The output of a constraint search drives the smallest table load.
- **Internal power.** Output groups: the supply energy from VDD (on a rising and a falling
  event alike) from the start of the measured input edge to the end of the window, less the
  settled leakage over the same window, less C V^2 for each rising output's load (as Vdd times
  the charge its capacitor took in the same run); shared equally among the outputs the event
  moves (a timing tool adds every switching pin's group). Some events go on inside the cell
  after the output has switched: the window after the edge doubles (at most four times) while
  the supply current's change over its last quarter, carried over the window, is over 1% of
  the energy, and the next entry of the table starts from the window the previous one ended
  with, never past 16 times its own (each widening reruns the whole event: the sign-off sample's delay decks took 849k time
  points widening entry by entry and take 658k, every power entry within 0.85% of the
  entry-by-entry values and no farther from `check`'s independent runs).
  Input groups: the pin switches away and back in each `when` state at each slew; an edge that
  moves an output is written 0 there, its energy being in the output's group. The cell file
  names every reachable state in which an edge of the pin moves no output (a state no group
  names draws nothing on the pin: each of its edges moves an output), in the pin's inputs and
  Q, never Q_N; there is no unconditioned group. OpenSTA weights each group by the probability
  of its `when`, multiplying pin probabilities as if independent (Q and Q_N both in a `when`
  make a state held half the time count a quarter), and adds a group without `when` at
  probability 1 on top of the others: with the kit's states and an unconditioned mean,
  `report_power` of scan_regs read +56.6% against a transistor-level run of the same vectors
  (`zetherm power-playback`). Units: the header's capacitance x voltage^2 (pJ).
- **Leakage**: each state is reached by its cell file's inputs and steps, then every input is
  held for a time H and the supply current read at H/100, H/10 and H after; the state is
  settled when the three agree within 0.01% (two decades of time without a change), else H
  grows tenfold (the first H is 10^8 slots: 53 ms at tt 1.2 V 25 C). Nodes between two off
  transistors settle over 10 us to 1 ms at 1.2 V 25 C, and not monotonically: the 1% rule over
  two quarters of a window this replaces wrote 31 of 132 states of the six first-release cells
  0.5-5.0% off; now each agrees with a DC operating point within 0.0002% at tt 1.2 V 25 C
  (0.002% at tt 0.55 V -40 C), and the 31 that moved with a 10 ms transient within 0.0002%
  ([reports/leakage.md](reports/leakage.md)). The outputs must sit at the levels the `when`
  names, else the input slots grow. `cell_leakage_power` is the mean over the states,
  `leakage_power` one group per state.
- **Pin capacitance**: the charge the input's source delivers over a switch each way and the
  settling after it, divided by Vdd, in a state where no output moves. The switch is at the
  smallest table slew; the window runs two ramps and six nominal delays from its start (the
  window is part of the definition: a pin whose switch leaves an internal node discharging in
  subthreshold keeps drawing charge as ln t, sdfbbp_1 SCD 2.401 fC 0.36 ns after the ramp and
  2.429 fC at 5 ns); the switch back comes ten windows after the first.

## zetherm mc

`zetherm mc --samples N --seed S` runs N (50 to 200; anything else is refused) Monte Carlo
dies of the 50-stage sg13g2_inv_1 chain of `zetherm energy chain` at each supply of `--vdd`
and one `--temp`, and writes `out/mc/mc_<corner>_n<N>_s<S>.md`, a per-sample CSV (leakage,
chain delay, the 50 stage delays) and an SVG of sigma/mean of delay against logic depth.

**How the kit parameterises variation** (`libs.tech/ngspice/models/cornerMOSlv.lib`):

- `mos_<corner>_mismatch` (all five corners) sets the corner's model parameters and includes
  `sg13g2_moslv_mismatch.lib` (sigma constants) and `sg13g2_moslv_mod_mismatch.lib`, whose
  `sg13_lv_nmos`/`sg13_lv_pmos` subcircuits give each instance its own `agauss()` draw of
  `w` (sigma 4 nm), `l` (2 nm), `delvto` (sigma 3.9 mV um / sqrt(m l w) nmos, 2.2 mV um pmos)
  and `factuo` (0.5% um / 0.33% um), switched by the instance parameter `mm_ok` (default 1).
  For sg13g2_inv_1 (nmos 0.74/0.13 um, pmos 1.12/0.13 um) that is 12.6 mV and 5.7 mV of
  delvto. This is local, per-device variation (the paper's RDF case) and the default,
  `--variation mismatch`.
- `mos_tt_stat` (tt only) sets `*_norm` parameters and includes `sg13g2_moslv_stat.lib`: one
  `gauss(norm, sigma, num_sigmas=1)` per model parameter (vfbo, ctl, rsw1, muew, dphib*,
  themuo, thesat*, toxo, toxovo, cj*), shared by every device: global (die-to-die) variation,
  `--variation global`. The kit has no section combining both.

ngspice evaluates `agauss`/`gauss` when it reads the netlist; `reset` or `alter` do not redraw
them. Each deck (`templates/mc_chain.sp`) therefore seeds the generator once (`setseed`) and
calls `mc_source` at the head of every sample, which re-reads the netlist with fresh draws;
temperature, options and saves are set again after it, then the supplies are stepped with
`alter`. Samples go 10 to a deck, deck c seeded `S*101 + c`, so sample i of seed S is the same
die whatever N, `--jobs` or the machine's core count; a run with the same seed repeats every
number bit for bit, and a nominal deck on plain `mos_<corner>` gives t_d,nom and I_leak0.
Checked: samples within a deck differ (`same_seed_gives_identical_samples` test), and two
fresh-cache runs of one seed give identical `results.txt` files.

Per sample and supply the deck measures the 50% crossing of every stage output (stage and
chain delay, delay over the first n stages) and the chain's static supply current before the
edge (leakage, input low). From the samples (the subthreshold design overview, Sec. IV, equations rebuilt in
`src/energy/mc.rs`): the circuit is p chains (`--paths`, default 1 and 100), N = 50 p gates;
t_dly is the Phi(3) = 99.865% quantile of the largest of p lognormal chain delays,
exp(mu + z sigma) with z = Phi^-1(Phi(3)^(1/p)); I_leak,M = p mu_L + 3 sqrt(p) sigma_L;
A_stat = I_leak,M t_dly / (N I_leak0 t_d,nom), with a 95% bootstrap interval (2000 resamples
of dies). Vmin,stat: the chain's energy model of `energy chain --quick` at the same
temperature (C_S, eta, m; `model.rs`) with its leakage factor K multiplied by A_stat, solved for
dE/dVdd = 0 by the Brent solver, at the fixed point V = Vmin(A_stat(V)) (ln A_stat linear
between the supplies run; reported as not bracketed if they do not enclose it). A temperature
outside -40 C to 125 C is run but flagged as extrapolating (stderr and report).

## Index axes

Load axes are always the kit's. At the kit's six corners the slew axes are the kit's own, so
tables compare point by point. Elsewhere each cell's slew axes (delay, power and constraint) are
the kit's index scaled by how that cell's own output transition scales: its first delay arc's
transition at the middle table entry, at the point, over the same at tt 1.2 V 25 C (a small
pre-run). Each Liberty's header comment states the scale per cell.

## Cache and parallel runs

`src/sim/` is a process pool (`--jobs` ngspice processes, one per deck, longest decks first,
progress with points done and ETA on stderr) and a cache: each deck runs in
`<cache>/<key>/` where the key is SHA-256 over the deck text, the contents of every file it
includes (model libraries, OSDI binaries, the cell netlist, `.spiceinit`) and
`ngspice --version`. A deck runs in a private folder renamed into place only when it finished
cleanly, so an interrupted run never leaves an entry that looks complete; a second identical
run starts no ngspice. Liberty and reports are written to a temporary name and renamed.

## Fit against V and T

Each table entry (and each slew-axis value) is fitted with a drive current of two (default)
or three (`--devices 3`) effective transistors, exponential in V below threshold and alpha-power above, joined by the EKV
interpolation `ln(1 + e^x)`, with a threshold that falls and a mobility that falls with T, so
dDelay/dT changes sign at the temperature-inversion voltage:
`I(V,T) = (T/T0)^-m [b ln(1 + exp((V - Vth(T))/b))]^alpha`, `b = alpha s kT/q`,
`Vth(T) = Vth0 - kappa (T - T0)`, `D = a0 + sum a V / I`. The amplitudes are solved by linear
least squares (nalgebra) inside Levenberg-Marquardt over the nonlinear parameters. Valid over
the training grid's range (the commands refuse points outside it). The derivation, the
training grid and its justification, and the measured residuals are in
[docs/fit.md](docs/fit.md); inversion voltages and the verification at unseen points in
`reports/fit/`: seven cells at tt (dfrbp_2, dfrbpq_1, inv_1, buf_1, buf_4, nand2_1, mux2_1),
three devices, 65 training points (0.45-1.32 V, -40-150 C): at eight unseen points 22732 of
22736 delay and transition entries within 5% (the four outside, up to 10.2%, are the slowest
slew into the smallest load of inv_1's and nand2_1's rising output, a row of UNMET.md), against
46-241% worst for k-factor derating and 81-536% for corner interpolation (the six first-release
cells' fit of 2026-12-16: 4.15% worst over 25872 entries). Delays that reach zero and below
(a slow input ramp into a small load) are fitted in a signed form (docs/fit.md).

**Temperature inversion, for sign-off.** `zetherm inversion` gives per arc, at a fixed input
slew and load, the supply where dD/dT = 0 at 25 C and the supply where the -40 C and 125 C
delays cross, each with a stated uncertainty that a direct sweep has been checked against
(`reports/fit/direct_check/`: dfrbpq_1 CLK->Q and inv_1 A->Y, 8 of 8 inside, the fit 1-86 mV
low, intervals of 24-137 mV). Only the crossing decides which corner is slower: below it -40 C,
above it 125 C. Near it, the slowest temperature can lie between the corners: inv_1 A->Y's
rising delay at the kit's middle entry is slowest at 15-35 C from 1.05 V to 1.325 V (by up to
1.24% over the slower corner at 1.225 V, direct sweep), so a sign-off at -40 C and 125 C alone
is optimistic there; `worst_temperature.csv` gives, per arc and supply, the temperature to time
as well. The figure at the middle table entry (the cell's own slew) differs, by up to 88 mV for
the inverter, because our slew axes scale with the point.
Constraints of the same cells are fitted from their own 55-point `--constraints-only` grid
(25 mV steps below 0.7 V, 1.2 V, a -10 C row) with three devices, each fit kept only if it
stays between its training values (the interpolation guard, docs/fit.md), in
`reports/fit/constraints/`: 22 of 6624 entries at the eight unseen points lie outside their
bound (the larger of 5% of the value, twice the search resolution and 5% of the cell's
clock-to-output delay; docs/fit.md says why), 17 of them at 0.55 V -40 C (was 119 from 24
points with two devices). The reference itself is not exact there: an independent search of
the same entries (`characterize --process-per-point`) differs by a median 44 ps and up to
20.5 ns at 0.55 V -40 C (2.7 ps median at 0.85 V -20 C); `verify --independent-from DIR`
also allows each entry that difference, which leaves 20 outside: not yet good enough.

A block inverts where its limiting path does, not where a cell's arc does.
`zetherm block-inversion` times scan_regs with our Liberty alone at each supply, -40 C and
125 C, and interpolates where the two ends are equally slow
([reports/block_inversion.md](reports/block_inversion.md), tt, 1.10-1.30 V): the worst setup
path at the SDC's 4 ns (u_ff3 into the latch u_lat0, register to register, at every point)
crosses at 1.147 V; the minimum period at 1.118 V register to register (u_sff0 -> u_sff1) and
at 1.185 V with the I/O paths (d1 -> u_sff1). ngspice playback of the first two paths, and of
the closest playable path to the third (an input port cannot launch a played-back path), at
1.10 and 1.20 V gives OpenSTA's cold/hot order on both sides, within 2 ps. For sign-off the
block's figure is a band, set by whichever path limits, so it moves with the design and its
constraints and need not match any arc's inversion voltage (dfrbpq_1 CLK->Q crosses at 1.199-1.237 V at the kit's middle slew and load, direct sweep,
reports/fit/direct_check/): below it -40 C is the slow corner, above it 125 C, and inside it
(here 1.12-1.19 V) neither end is the slow one for every path, so both are timed (at 1.15 V
the ends differ by at most 12 ps); outside it a sign-off at the wrong end alone misses 2% at
1.10 V and 8.5% at 1.30 V.

## Direct sweep of one arc

`zetherm direct-sweep` checks the fitted model's inversion voltages (`src/fit/inversion.rs`)
against direct transistor-level runs, with decks that share nothing with the characterisation
templates: `templates/spot.sp`, the deck `zetherm check` uses, one per (V, T, stimulus) for the
stimuli the cell file names for the arc's cell_rise and cell_fall. `--slew` is the Liberty's
slew in ns (20-80% with the kit's slew_derate, as the spot deck reads it), `--load` in pF; the
thresholds come from the kit's typical Liberty header, so no characterised Liberty is needed.
The window starts from the kit's typical table at (slew, load) scaled for the supply and
temperature; an edge that does not complete is run again with the window widened x4 (up to
4096x, as `check`); then the decks of one supply run at every temperature with one window and
one time step, set by the delays and transitions measured there, and a supply is accepted when
what they measure is within 1.5x of what they were set for (12 passes at most). A run that
fails or never completes is an error naming the cell, arc, point and deck; nothing is given a
default. At this step the differences between temperatures are converged: sg13g2_inv_1 cell_rise
at 1.2 V reads D(35 C) - D(15 C) = 0.151 ps with the production step and with one eighth of it.

The CSV (`corner,cell,arc,table,vdd,temp,slew_ns,load_pf,delay_ns,transition_ns`) is read by
`validate::sweep::figures`, which gives per table: (a) the supplies where dD/dT = 0 at 25 C,
dD/dT from the nearest sampled temperatures either side of 25 C ((D(35) - D(15)) / 20 on the
default grid), each root interpolated linearly between the adjacent supplies where it changes
sign; (b) the supplies where D(-40 C) = D(125 C) (the models' qualified ends), interpolated the
same way; (c) at each supply the slowest sampled temperature of -40..125 C and by how much it
exceeds the slower end (0 when an end is the slowest). The report (`--report`, else stdout)
prints them with every sampled delay.

## Sign-off checks

`tests/cases/scan_regs.v` (scan chain of sdfbbp_1 with shift enable, dfrbp_2 and dfrbpq_1 with
reset, the slgcp_1 clock gate, dlhq_1 and dllrq_1 latches, inverters, buffers, nand2 and mux2)
is timed by `tcl/sta_signoff.tcl` (setup, hold, recovery, removal, clock-gating and pulse-width
checks, SDF written and read back); `yosys/map.tcl` maps `tests/cases/shift_latch.v` with
`dfflibmap` and `abc` and `tcl/sta_mapped.tcl` times the result; `zetherm playback` plays
three kinds of timed path (flop through gates to flop, the clock-gate path, a latch path) at
transistor level; `zetherm power-playback` plays fixed vectors through the whole design at
transistor level and into OpenSTA's `report_power` ([below](#design-power-playback)). Any
`Warning`/`Error` line fails the run.

`zetherm check` also compares, against decks of their own (plain netlists sharing none of the
characterisation's templates), every `leakage_power` state and `cell_leakage_power` with the DC
operating point of the state (driven there, then solved at DC by a sweep of holding
conductances down to zero: `templates/check_leakage.sp`), every pin's `rise_capacitance`,
`fall_capacitance` and `capacitance` with the charge a plain voltage source delivers
(`templates/check_pincap.sp`), and the structure: each input's `max_transition` is the largest
slew index of the tables it drives, each output's `max_capacitance`/`min_capacitance` the
largest/smallest load index of its tables, and every constraint group's `timing_type` (its
edge) and `related_pin` are the cell file's (tolerances `check.leakage`, `check.capacitance`).

`zetherm check` also requires every delay and transition row to grow with load; a row that
falls passes only when a direct spot run at the same two entries falls too (measured: dfrbp_2
clear at tt 0.5 V -40 C, 33.91 -> 33.81 ns from 1 to 23 fF, direct 34.18 -> 34.08 ns: the
Miller bump of a 34 ns internal edge shrinks with load). Spot runs step at 1/40 of the shortest
of the entry's delay and transition.

`zetherm check` searches every constraint and pulse-width table again at [0][0], the middle and
the last entry (`--constraint-entries 1` keeps [0][0], `2` adds the last): `templates/check_constraint.sp`,
a plain netlist at one offset per deck (trapezoidal, reltol 1e-4, trtol 0.05), none of
constraint.sp's machinery, the search driven from Rust with the probes of every entry in
parallel per round and the README's criterion implemented anew (pushout: the last crossing of
the probe within (1 + pushout) x the relaxed delay and the probe within 10% of its new rail at
the end; stay: no wrong crossing in the last slot, the passing answer re-probed in windows 4x
as long until no late wrong transition shows). It stops at the bisection's own resolution and
never reads the written value, so a planted fault re-uses its runs. A group whose edge is not
the cell file's is searched at the edge it claims (a flop's setup at the falling clock edge has
no passing offset: no reference, out). Each entry is within `check.constraint_abs_ps`, scaled
like the bisection's floor, or `check.constraint_fraction` of its reference (spec/limits.toml,
with the measured worst errors). Swap partners: setup and hold, recovery and removal,
non_seq_setup and non_seq_hold, pulse widths high and low.

`zetherm check` simulates every output internal-power table again at [0][0] and its last
entry, and every input internal-power table with a `when` at its first and last slew
(`--power-entries 1`: [0][0] and the first slew alone, as CI runs it):
`templates/check_power.sp`, a plain netlist with absolute PWL stimuli and one `.tran`, the VDD
charge measured per window after the run, none of the characterisation decks' machinery, the
definition above ("Internal power") implemented anew. Its windows come from the library's delay
and transition tables, never from the power value checked, so a planted fault re-uses its runs.
Each entry is within `check.power_output` or `check.power_input` of its reference, or a floor of
`check.power_output_floor_ff` or `check.power_input_floor_ff` x Vdd^2, widened to
`check.power_tail_multiple` times what the reference's energy still moved over the last quarter
of its window (spec/limits.toml, with the measured worst errors). Swap partners: rise_power and
fall_power.

`--sample-axes N` writes every table at N of the kit's index values per axis (the first, the
last and evenly between) instead of all of them, and says so in the Liberty's header comment:
a sample for stages that judge a few entries of each table. With N = 3 the kit's 7 slews and
loads give the first, middle and last values, the entries `check`'s spot runs take, and each
entry's number is the same as in a whole table (each entry gets its own window and step from
the same scouts). CI's planted faults and its fit stage use it.

Benchmark: `bash bench/run.sh [jobs]` (about 8 minutes on 8 cores) writes `bench/report.md`.
Its baseline runs every table entry in its own ngspice process: a delay entry, a constraint
entry, an input-power entry (one `when` case at one slew) and a leakage state.

`--constraints-only` writes constraint arcs and pin capacitances alone: the constraint grid of
a fit whose delay tables come from a denser `--delay-only` grid (docs/fit.md).

Planted faults (`zetherm faults`, all on sg13g2_dfrbpq_1 at tt 0.6 V, a supply well below its
arcs' inversion voltage near 1.1 V), each required to show as a value out of tolerance on its
own arc: rise and fall tables swapped on CLK->Q; one table x1000; RESET_B->Q `clear` written
negative_unate; the output pull-up XP15 twice as long in a copy of the netlist,
re-characterised; temperatures written into the decks in kelvin; the -40 C and 125 C results
swapped; `mos_ss` loaded where `mos_tt` is named.
Its libraries hold every table at 3 of the kit's 7 index values per axis (`--sample-axes 3`):
`check` judges each delay and transition table at its first, middle and last entry, which the
sample holds with the same numbers as a whole table, at 9/49 of the cost.

## Design power playback

`zetherm power-playback --lib FILE` runs the whole of `tests/cases/scan_regs.v` (or `--design`)
at transistor level in one ngspice transient (`templates/design_power.sp`: every instance from
the kit's cell netlists, each supply pin through its own 0 V source, the inputs as supply-scaled
PWL sources at the SDC's input transition, the SDC's load on the outputs) and OpenSTA
(`tcl/sta_power.tcl`) on the same design with the Liberty under test alone. The vectors are a
count, never a time: the clock at the SDC's period, the reset low for 2 rising edges, `set_n`
held high (`--reset`, `--tie`), every other input a new xorshift bit (`--seed`, default 1) at the
SDC's input delay after each rising edge, 2 warm-up cycles, then `--cycles` (default 32) measured
cycles. The window runs over whole cycles from a quarter period before a rising edge. ngspice
gives the supply charge over the window (E = Vdd Q, P = E / window) and every net's crossings of
Vdd/2; from those the command writes a VCD of every pin (one scope per instance: `read_vcd`
annotates pins, not bare nets), so `report_power` sees exactly the run's activity (a pin left
unannotated is an error). The report (`<lib>.power.md` and the folder `<lib>.power/` beside the
library, or in `--out`) gives OpenSTA's internal, switching and leakage power, both totals, the
error, each instance's power in both (its own supply pin in the run), the window, the time
points of the run and every net's transitions and duty; the command fails when the error exceeds
`playback.power_total`. 32 cycles of scan_regs at tt 1.2 V 25 C are about 10000 time points
(but a time point of the whole design costs 12-15 ms of ngspice CPU, about 11 times one of
the sign-off sample's characterisation decks, 1.2 ms, on the same machine: 115-150 s per run).
Measured at tt 1.2 V 25 C with the sign-off library: +5.06%, +4.70% and +4.17% at seeds 1, 2
and 3 (seed 1: OpenSTA 68.47 uW, ngspice 65.17 uW; the storage cells +5.1% together, the
combinational ones +4.6%; per instance from -22% for dlhq_1 to +16% for sdfbbp_1). With the
kit's `when` states and an unconditioned mean group on every input pin (as the kit writes
them) the same run read +56.6%, and the kit's own Liberty +86% (README, "Internal power").

## CI budget by count

CI must end within 60 minutes on 2 cores (the specification), but wall time on a shared machine
moves with its load: on 2 cores the same commit characterised its cells in 1073 s with the
other cores busy and in 792 s on a quiet machine, and planted its faults in 507 s and 282 s.
So CI judges counts, which are properties of the sample: every ngspice process the pool
starts appends a line to the ledger `$ZETHERM_LEDGER` (`src/sim/ledger.rs`) with its stage
(`$ZETHERM_STAGE`), its analyses and its accepted time points (the `No. of Data Rows` line
ngspice prints after every analysis in batch mode, which `reset` and `mc_source` do not clear,
unlike `rusage`), with its CPU and wall seconds as information. A cached deck starts no
process and counts nothing. `scripts/test.sh` prints the stage table (counts and wall time per
stage, and totals) at the end of every run, pass or fail, and its last stage,
`zetherm ci-budget`, fails when the time points exceed `ci.time_points` (spec/limits.toml, with
the calibration beside it). The fixed sample names its cells and points: no stage runs every
described cell (`tests/ci_policy.rs` refuses a `characterize` in a CI script without
`--cells`), and a cell at a point is characterised once per run (the kit-corner stage takes
the sign-off library for tt 1.20 V 25 C), and stages that judge a few entries of each table
characterise only those (`--sample-axes 3`: the kit-corner stage, the planted faults, the fit's
grid and its unseen points; `compare` judges a sampled table at the entries it holds, never at
values interpolated between them), and `check` runs its independent constraint search and its
independent power runs at [0][0] of each table (`--constraint-entries 1 --power-entries 1`). `bash bench/ci.sh` measures the sample's wall time as CI runs it, pinned to two cores,
and writes `bench/ci_report.md` with the stage table and, per count, its correlation with the
stages' wall time: over the stages that run ngspice, time points r = 0.967, analyses 0.963,
processes 0.080 (quiet machine, 2026-12-17), hence the gate on time points. The limit, 4.1
million, is 60 minutes on 2 cores at the slowest rate measured (681 us per time point plus
783 s without ngspice) and 40 minutes at the previous day's (476 us plus 472 s): stage for
stage the one day ran 30-75% slower than the other, and the same decks took 27% more ngspice
CPU than 80 minutes before, which is why the clock is never the gate.

## The layout spine

`zetherm signoff` takes `tests/cases/scan_regs.v` through layout and every sign-off step, and
fails on any miss; `signoff.md` in `--out` gives each step's time and verdict, DRC counts by
rule and the worst slack of every check kind per corner ([reports/signoff/](reports/signoff/)).

- **Flow**: OpenROAD-flow-scripts with `flow/scan_regs/config.mk` (the RTL and SDC read from
  tests/cases), its work tree in `--out/flow`; 6_final.v, .spef, .gds and .cdl are copied into
  `--out`. The flow adds sg13g2_buf_1 port buffers and sg13g2_buf_4 clock buffers, both
  described in cells/. A flow error fails.
- **DRC**: the kit's `run_drc.py --mp=N` on 6_final.gds. Any rule other than the global
  minimum-density ones fails; those (a fill step's job) are counted in UNMET.md.
- **LVS**: the kit's `run_lvs.py --run_mode=deep`, the layout against 6_final.cdl plus the kit's
  cell CDL (the flow's `make lvs` runs no LVS on this platform). A mismatch fails.
- **STA** (`tcl/sta_spine.tcl`): the routed netlist and the flow's SPEF with our Liberty alone,
  never a kit Liberty in the same session, one OpenSTA corner per Liberty of `--libs` that holds
  every cell of the design (`define_corners`, `read_liberty -corner`, `read_spef -corner`). Each
  process corner is timed with the RC rules spec/limits.toml pairs it with (today the flow's one
  rule file for every corner: no RC rule here has a temperature coefficient). A point is timed
  with `tests/cases/scan_regs_<V>V_<T>C.sdc` where the project wrote one (its clock set from
  delays measured there), else `scan_regs.sdc`. Any Warning or Error line (a cell missing from
  the Liberty, an unread SPEF net, `check_setup`'s unclocked register pins and unconstrained
  endpoints), an instance without timing arcs, a check kind (setup, hold, recovery, removal,
  clock gating) with no path, and negative slack fail.
- **Physical-only cells**: the fill cells are in the GDS, so DRC and LVS see them; 6_final.v
  leaves them out, so STA never links a cell without timing.
- Each gate is shown to fail on a planted miss (`tests/signoff_spine.rs`, run by CI after the
  spine): a Liberty without sg13g2_buf_4, a register clock pin tied low, two pins of the mux
  swapped in the LVS netlist, a Metal1 sliver drawn into a copy of the GDS.
- OpenSTA 3.1 links an instance to the first Liberty read that holds its cell but takes the
  delays from the last: `tcl/sta_common.tcl` refuses two Liberty files holding one cell.

## Faults and bad input

What the user sees (each case has a test in `tests/reliability.rs` unless said otherwise):

| case | what happens |
|---|---|
| several runs share one `--cache` | each deck's entry is published by one atomic rename; an entry already there that verifies is used, a damaged one in the way is moved aside first (4 processes x 20 rounds: no failure, identical results) |
| a cached `results.txt` changed, exchanged with another entry's, or deleted | the entry's marker holds the SHA-256 of its results; a mismatch or a missing file is a warning naming the entry, and the deck is simulated again |
| SIGINT or SIGTERM to zetherm's pid | the running ngspice children are ended with it; the run folders it leaves are removed by the next run |
| a Liberty with a stray `}`, a short or long table row, `nan` or `inf` | refused with file:line (a stray brace: the line of the text after the library's end); no input makes the reader panic (3000 mutated copies of a sample) |
| a cell file whose `cell` is another cell's name, a cell named twice in `--cells`, an empty cells folder | refused, naming the file or cell |
| a wrong `function` for a combinational output | `check` runs a DC truth table of the netlist (every input combination, `templates/truth.sp`) and reports the combinations that disagree (tests/truth_table.rs) |
| `--out` is a file, or cannot be created or written | refused before any simulation, naming the folder |
| a second run writes a point's Liberty into the same `--out` | the file is replaced whole (temporary name, then rename) with a warning saying so |
| `liberty-from-fit` into a folder holding a characterised Liberty of that point | refused (tests in src/fit/from_fit.rs); `fit` refuses to train on a Liberty made from a fit (its header says so) |
| a range, kit, corner or TOML error | a message naming the allowed range, the file or the key |
| a failed or non-converged ngspice run | an error naming cell, arc, point, table entry and deck; no default value is written |
| one point's decks fail (others succeed) | the other points' Liberty files are written, the failed points are listed in the error and in `zetherm_run.md`, and the run exits non-zero |
| a delay that comes out negative (an output crossing 50% before a slow input ramp reaches its own, e.g. sg13g2_inv_1 at tt 0.35 V 175 C) | written as measured; only a failed `meas` (its sentinel) is a failure |

## Kit arcs that look physically wrong

- `sg13g2_dllrq_1`, pin Q, related RESET_B, `timing_type : preset`, positive_unate. An
  active-low reset cannot preset. What the circuit does on RESET_B rising is pass D = 1
  through the open latch (GATE_N low), so that edge is measured, under the kit's
  `timing_type` so that the arcs correspond one to one.

## Layout

`src/kit/` reads the kit (Liberty statement tree, header, netlist ports, LEF areas);
`src/cell/` cell files; `src/deck/` fills templates; `src/sim/` pool and cache;
`src/measure/` parses results; `src/characterize/` plans, runs and assembles Liberty;
`src/liberty/` the Liberty model, writer and reader; `src/validate/` kit comparison and the
OpenSTA/Yosys read-back; `tcl/` OpenSTA scripts; `yosys/` Yosys scripts; `tests/cases/` inputs
the project writes itself.

## Dependencies

| crate | why |
|---|---|
| clap | the command line (required by the project) |
| nalgebra | fits (required by the project) |
| serde, serde_json, toml | cell files, points files, fit files |
| minijinja | fills the deck templates, which stay real ngspice files (Jinja syntax, Apache-2.0) |
| sha2, hex | the cache key |
| libc | per-deck CPU time from `wait4`, for the run report and the benchmark |
| anyhow, thiserror | errors with context (cell, arc, point, deck) |
| tempfile | temporary folders in tests |

The kit's Liberty is read with a small statement-tree parser of our own (`src/kit/liberty_tree.rs`):
the Liberty crates served are either AGPL (liberty-io) or a full typed database whose API
we would bend to read the kit's quirks (liberty-db); we need only the generic tree.
