# Unmet

The project's one list of every figure not met yet and every part of the specification
(`../shared/reference/requirements.md`, the README's promises and the open issues) not built yet,
one row each; CI prints it at the end of every run, pass or fail. No release is cut while it holds
a row, and a row leaves only when CI measures its figure met or the part is built.

| what | target | measured now | command |
|---|---|---|---|
| In-session loop against one ngspice process per (point, entry), dfrbpq_1 full arc set, tt 1.2 V 25 C | at least 3x less ngspice CPU in the same run (issue 17) | 2.58x faster in wall time, 2.71x less ngspice CPU (bench/report.md, 8 cores, 2026-12-16) | `bash bench/run.sh` |
| Constraint search: simulations per entry at tt 1.2 V 25 C (after calibration) | at most 3.0 on average over the six first-release cells, same answers within the convergence bound | 5.7 (dfrbpq_1, bench/report.md, 2026-12-16) | `bash bench/run.sh` |
| Constraint search: simulations per entry at tt 0.55 V -40 C | at most 3.0 on average over the six first-release cells | not measured | `zetherm characterize --cells <six> --vdd 0.55 --temp=-40` (run report) |
| Fit: constraint entries outside their bound at the 8 unseen points (six cells, tt) | 0 of 6624 | 20 of 6624 (22 without the independent search; 15 at 0.55 V -40 C) | `zetherm verify --fit FIT.json --corner tt --constraints-only --independent-from DIR ...` |
| Fit: delay of the slowest input slew into the smallest load of a combinational cell's rising output at the unseen points (seven cells, tt) | worst at most 5% (the specification's bar) | 4 of 22736 delay and transition entries outside: nand2_1 A->Y cell_rise [6][0] -10.2% (1.15 V 110 C), +9.8% (0.95 V 40 C), -6.1% (0.65 V 10 C); inv_1 A->Y cell_rise [6][0] +5.5% (0.55 V -40 C) (reports/fit/verify.md) | `zetherm verify --fit FIT.json --corner tt --vdd 0.55,... --temp=-40,...` (docs/fit.md) |
| Fit at tt on the current code for sg13g2_sdfbbp_1, dlhq_1, dllrq_1, slgcp_1: inversion voltages at a fixed slew and load with their jackknife uncertainties, the worst temperature per supply, verify at the 8 unseen points | in reports/fit/ beside the other seven described cells | not rerun: the committed fit holds 7 of the 11 described cells (their 65-point delay grid took about 5 hours of 8 cores on 2026-12-17); the four cells' own-slew figures of 2026-12-16 (covariance errors) are in git history | `zetherm characterize --cells <four> --delay-only ...` (docs/fit.md grid), then `zetherm fit --libs DIR --devices 3` |
| Fitted inversion voltages at a fixed slew and load against a direct sweep (`zetherm inversion --direct`) | every fitted arc, each voltage within its stated uncertainty | 2 arcs swept (sg13g2_dfrbpq_1 CLK->Q, sg13g2_inv_1 A->Y, tt, 0.3294 ns, 0.0648 pF; reports/fit/direct_check/) | `zetherm direct-sweep ...`, then `zetherm inversion --fit FIT.json --direct CSV` |
| The flow's gcd: the supply where its worst setup path is equally slow at -40 C and 125 C | from OpenSTA with our Liberty on a supply sweep, confirmed by playback | not built (gcd's cells are not all described: issue 18) | `zetherm block-inversion --libs DIR --design gcd` |
| Fit: delay, transition and inversion voltages at corners other than tt (ss, ff, sf, fs) | fitted; worst at most 5% at 8 unseen points per corner | not measured (tt only) | `zetherm fit --libs DIR`, then `zetherm verify --fit FIT.json --corner ss ...` |
| Fit: constraints at corners other than tt | fitted; no entry outside its bound at unseen points | not measured (tt only) | `zetherm verify --fit FIT.json --corner ss --constraints-only ...` |
| Fit: error histograms per arc and the k-factor / corner-interpolation comparison at every corner written | every corner written | tt only | `zetherm verify --fit FIT.json --corner C ...` |
| Fit: constraint fit and its verify in CI | a CI stage, within 60 minutes on 2 cores | not built | `bash scripts/test.sh` |
| Fit: internal power at the unseen points (reported, not judged) | worst at most 5% (the specification's bar against direct runs) | worst 52.14% over 12992 numbers (median 0.69%) | `zetherm verify --fit FIT.json ...` |
| Fit: pin capacitance at the unseen points (reported, not judged) | worst at most 5% (the specification's bar against direct runs) | worst 5.30% over 480 numbers (median 0.23%) | `zetherm verify --fit FIT.json ...` |
| Constraint entries with no unique pass/fail boundary found and reported by `characterize` | reported, never written silently | not built (dlhq_1 GATE->D setup_falling rise [3][3] at 0.55 V -40 C: 47.8 vs 27.2 ns from two searches) | `zetherm verify --fit FIT.json --independent-from DIR ...` |
| Kit comparison: error histograms per arc at each of the kit's six corners (PNG and SVG) | every arc at every kit corner | tt 1.20 V 25 C only (drawn by `verify`); `compare` draws none | `zetherm compare --lib OURS.lib` |
| Kit comparison: described combinational cells (inv_1, buf_1, nand2_1, mux2_1) at the five kit corners other than tt 1.20 V 25 C | median at most 25% at each corner | not measured (tt 1.20 V 25 C: 4.4%, 1.4%, 3.8%, 1.4%) | `zetherm characterize --cells <four> --kit-corners`, then `zetherm compare --lib` per corner |
| Kit comparison: constraint tables within their measured bound (six cells, tt 1.2 V 25 C) | 63 of 63, or the measured reason beside the bound | 51 of 63 (the 12 stay-check tables outside: kit medians 5-37 ps against bounds of 3-5 ps; measured before issue 15 moved the stay time scale to the 50% point and lengthened the stay window) | `zetherm constraint-bounds --lib L --lib-low L5 --lib-high L15 --out R.md` |
| Kit comparison: characterisation from extracted netlists | median at most 10% against the kit's tables at its corners | not built | `zetherm characterize --netlist EXTRACTED --kit-corners`, then `zetherm compare --max-median 0.10` |
| OpenSTA times scan_regs at every corner written | every Liberty written, no warning | tt 1.20 V 25 C only | `cargo test --release --test playback_signoff -- --ignored` per Liberty |
| Yosys maps the small design with every Liberty written | every Liberty written, no warning | tt 1.20 V 25 C only | `cargo test --release --test playback_signoff -- --ignored` per Liberty |
| Whole-path playback (OpenSTA against ngspice) at points other than tt 1.20 V 25 C | worst at most 10% | not measured | `zetherm playback --lib FILE` |
| Output internal power of a small cell's slow falling event: the delay deck's time steps along a slow input ramp (gear, trtol 0.05) | within 1% of a converged run, at no more than 10% more delay-deck time points | nand2_1 A->Y fall_power [6][6] at tt 1.2 V 25 C: 0.989 fJ written, 0.940 fJ converged (+5.2%); inv_1 A->Y fall_power [6][6]: 0.651 against 0.612 fJ (+6.4%; check passes both on `check.power_output_floor_ff`). Tried on the inv_1 entry: trtol 0.01 reads +2.0% for 1.49x the time points, 0.002 +0.2% for 2.3x; 32 breakpoints along the ramp +1.2% for 1.9x | `zetherm check --lib FILE` |
| OpenSTA `report_power` of scan_regs against ngspice of the same vectors at points other than tt 1.20 V 25 C | within 10% (issue 15) | not measured (tt 1.20 V 25 C, 32 cycles: +5.06%, +4.70%, +4.17% at seeds 1, 2, 3; at seed 1 the storage cells +5.1% together, each instance within -22% (dlhq_1) to +16% (sdfbbp_1)) | `zetherm power-playback --lib FILE` |
| Reliability: sequential cells' stored-state functions against their capture sequences | each `ff`/`latch`/`statetable` group's next state checked by a transistor-level capture sequence | not built (combinational outputs: every cell's `function` against a DC truth table of the netlist, in `check`) | `zetherm check --lib FILE` |
| DRC minimum-density violations of the routed scan_regs | 0 (a fill step) | 7 (AFil.g, GFil.g, M1.j-M5.j: one each; with the flow's USE_FILL, which clears TM1.c and TM2.c; the kit's filler.py not tried, it fills only inside a seal ring) | `zetherm signoff --out DIR` |
| Slew axes at points away from the kit's corners cover the slews a design sees | every input slew of scan_regs inside its cell's slew axis (no extrapolation below the first index) | at tt 0.55 V -40 C OpenSTA extrapolates below the first index: inv_1 A 0.49-0.58 ns against 0.649 ns, nand2_1 A/B 0.59-0.76 ns against 0.842 ns, sdfbbp_1 D 0.36 ns against 0.386 ns (unplaced scan_regs) | `zetherm signoff --libs DIR` |
| The flow's routed gcd linked to our Liberty at tt 1.2 V 25 C and timed with its SPEF | no black box; worst setup and hold slack against the kit's Liberty reported | 5 of 24 distinct cells ours (197 of 399 instances) | — (gcd run by hand) |
| Yosys `abc -liberty` maps an adder and a comparator (tests/cases) onto our cells | as it does with the kit's Liberty, no warning | not built | `yosys -c yosys/map.tcl` |
| Combinational arcs derived from the function (boolean difference, one `when`/`sdf_cond` per side-input state); function from a DC truth table checked against the kit's Verilog | every combinational cell | not built | `zetherm characterize`, then `zetherm check --lib` |
| CI sample of the new combinational kinds (e.g. xor2_1, a21oi_1, mux4_1, tiehi) | in CI, within 60 minutes on 2 cores | not built | `bash scripts/test.sh` |
| The whole kit library's characterisation time at one point | in bench/report.md | not measured | `bash bench/run.sh` |
| Tri-state arcs (`three_state_enable`, `three_state_disable`) | the kit's names and senses, at a stated threshold; median at most 25% against the kit | not built | `zetherm characterize --cells sg13g2_ebufn_2 --kit-corners`, then `zetherm compare --lib` |
| OpenSTA `report_checks` through a tri-state bus; Yosys `read_liberty` makes a tribuf | no warning | not built | `cargo test --release --test playback_signoff -- --ignored` |
| Yosys `dfflibmap` picks our dfrbp_1, dfrbpq_2, dlhr_1, dllr_1 | where it picks the kit's | not built | `cargo test --release --test playback_signoff -- --ignored` |
| CI sample with one new sequential and one tri-state cell | in CI, within 60 minutes on 2 cores | not built | `bash scripts/test.sh` |
| Flop-bank energy (8 x dfrbpq_1) in CI | Vmin model against sweep within 25 mV on every landing | not built (full run 3822 s ngspice CPU) | `zetherm energy ffbank` in `bash scripts/test.sh` |
| Flop-bank Vmin at temperatures other than 25 C | model against sweep within 25 mV | not measured (25 C only: model 244.1 mV, sweep 239.4 mV) | `zetherm energy ffbank --temps=-40,125` |
| Monte Carlo: flop clk->Q per sample | every measurement of a sample in one deck, 50 to 200 samples | not built | `zetherm mc` |
| Monte Carlo: LVF (`ocv_sigma_*` tables) in our Liberty | read by OpenSTA with no warning | not built | `zetherm characterize`, then `zetherm tool-check` |
| Monte Carlo: global variation (mos_tt_stat), A_stat and Vmin,stat | reported | not measured | `zetherm mc --samples 50 --seed 1 --variation global` |
| `sg13g2_a21o_1` not described (combinational; in the flow's gcd, 5 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_a21o_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_a21o_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_a21o_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_a21oi_1` not described (combinational; in the flow's gcd, 22 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_a21oi_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_a21oi_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_a21oi_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_a221oi_1` not described (combinational; in the flow's gcd, 3 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_a221oi_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_a22oi_1` not described (combinational; in the flow's gcd) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_a22oi_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_and2_1` not described (combinational; in the flow's gcd, 6 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_and2_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_and2_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_and2_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_and3_1` not described (combinational; in the flow's gcd) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_and3_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_and3_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_and3_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_and4_1` not described (combinational; in the flow's gcd) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_and4_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_and4_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_and4_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_buf_16` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_buf_16 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_buf_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_buf_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_buf_8` not described (combinational; in the flow's gcd, 9 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_buf_8 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dlygate4sd1_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dlygate4sd1_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dlygate4sd2_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dlygate4sd2_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dlygate4sd3_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dlygate4sd3_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_inv_16` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_inv_16 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_inv_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_inv_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_inv_4` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_inv_4 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_inv_8` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_inv_8 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_mux2_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_mux2_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_mux4_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_mux4_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nand2_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nand2_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nand2b_1` not described (combinational; in the flow's gcd, 6 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nand2b_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nand2b_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nand2b_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nand3_1` not described (combinational; in the flow's gcd, 2 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nand3_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nand3b_1` not described (combinational; in the flow's gcd) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nand3b_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nand4_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nand4_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor2_1` not described (combinational; in the flow's gcd, 8 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor2_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor2_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor2_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor2b_1` not described (combinational; in the flow's gcd, 16 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor2b_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor2b_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor2b_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor3_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor3_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor3_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor3_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor4_1` not described (combinational; in the flow's gcd, 4 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor4_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_nor4_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_nor4_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_o21ai_1` not described (combinational; in the flow's gcd, 32 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_o21ai_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_or2_1` not described (combinational; in the flow's gcd) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_or2_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_or2_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_or2_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_or3_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_or3_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_or3_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_or3_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_or4_1` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_or4_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_or4_2` not described (combinational) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_or4_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_xnor2_1` not described (combinational; in the flow's gcd, 26 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_xnor2_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_xor2_1` not described (combinational; in the flow's gcd, 21 instances) | in our Liberty; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_xor2_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_antennanp` not described (physical-only, antenna diode) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_antennanp`, then `zetherm tool-check` |
| `sg13g2_decap_4` not described (physical-only, decap) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_decap_4`, then `zetherm tool-check` |
| `sg13g2_decap_8` not described (physical-only, decap) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_decap_8`, then `zetherm tool-check` |
| `sg13g2_fill_1` not described (physical-only, fill) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_fill_1`, then `zetherm tool-check` |
| `sg13g2_fill_2` not described (physical-only, fill) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_fill_2`, then `zetherm tool-check` |
| `sg13g2_fill_4` not described (physical-only, fill) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_fill_4`, then `zetherm tool-check` |
| `sg13g2_fill_8` not described (physical-only, fill) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_fill_8`, then `zetherm tool-check` |
| `sg13g2_sighold` not described (bus holder) | in our Liberty with area, pg_pins and leakage where it leaks, no timing; a routed netlist links | not built | `zetherm characterize --cells sg13g2_sighold`, then `zetherm tool-check` |
| `sg13g2_tiehi` not described (tie, constant 1; in the flow's gcd, 37 instances) | in our Liberty with its constant function and leakage; `check` passes; OpenSTA and Yosys read it | not built | `zetherm characterize --cells sg13g2_tiehi`, then `zetherm check --lib` |
| `sg13g2_tielo` not described (tie, constant 0) | in our Liberty with its constant function and leakage; `check` passes; OpenSTA and Yosys read it | not built | `zetherm characterize --cells sg13g2_tielo`, then `zetherm check --lib` |
| `sg13g2_dfrbp_1` not described (sequential: edge flop with reset, Q and Q_N) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dfrbp_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dfrbpq_2` not described (sequential: edge flop with reset, Q only) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dfrbpq_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dlhr_1` not described (sequential: high latch with reset, Q and Q_N) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dlhr_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dlhrq_1` not described (sequential: high latch with reset, Q only) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dlhrq_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_dllr_1` not described (sequential: low latch with reset, Q and Q_N) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_dllr_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_lgcp_1` not described (sequential: clock gate) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_lgcp_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_sdfrbp_1` not described (sequential: scan flop with reset, Q and Q_N) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_sdfrbp_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_sdfrbp_2` not described (sequential: scan flop with reset, Q and Q_N) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_sdfrbp_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_sdfrbpq_1` not described (sequential: scan flop with reset, Q only) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_sdfrbpq_1 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_sdfrbpq_2` not described (sequential: scan flop with reset, Q only) | in our Liberty with every timing group of the kit's; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_sdfrbpq_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_ebufn_2` not described (tri-state buffer) | in our Liberty with `three_state`, enable/disable and data arcs; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_ebufn_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_ebufn_4` not described (tri-state buffer) | in our Liberty with `three_state`, enable/disable and data arcs; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_ebufn_4 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_ebufn_8` not described (tri-state buffer) | in our Liberty with `three_state`, enable/disable and data arcs; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_ebufn_8 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_einvn_2` not described (tri-state inverter) | in our Liberty with `three_state`, enable/disable and data arcs; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_einvn_2 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_einvn_4` not described (tri-state inverter) | in our Liberty with `three_state`, enable/disable and data arcs; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_einvn_4 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
| `sg13g2_einvn_8` not described (tri-state inverter) | in our Liberty with `three_state`, enable/disable and data arcs; median at most 25% against the kit at its six corners; `check` passes | not built | `zetherm characterize --cells sg13g2_einvn_8 --kit-corners`, then `zetherm compare --lib` and `zetherm check --lib` per corner |
