#!/usr/bin/env bash
# The project's test command: unit and integration tests, then the fixed ngspice sample that
# CI runs on every landing. Every model is written afresh under CI (CI=true: nothing carried
# over). Prints the time of each stage and the total; exits non-zero on any miss.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp            # Yosys's abc hangs with a long TMPDIR
work=work/ci
if [ "${CI:-}" = "true" ]; then
  rm -rf "$work"
fi
mkdir -p "$work"
export ZETHERM_CACHE="$PWD/$work/cache"
# every ngspice process of the run adds a line to the ledger (src/sim/ledger.rs), tagged with
# its stage: the CI budget is judged on its counts, never on the clock
export ZETHERM_LEDGER="$PWD/$work/ledger.txt"
stage_times="$PWD/$work/stage_times.tsv"
rm -f "$ZETHERM_LEDGER" "$stage_times"
jobs="${ZETHERM_JOBS:-$(nproc)}"
total_start=$(date +%s)
times=()
current=""
stage() {
  local name="$1"; shift
  local t0; t0=$(date +%s)
  current="$name"
  echo "== stage: $name"
  export ZETHERM_STAGE="$name"
  "$@"
  unset ZETHERM_STAGE
  local dt=$(( $(date +%s) - t0 ))
  times+=("$(printf '%5d s  %s' "$dt" "$name")")
  printf '%d\t%s\n' "$dt" "$name" >> "$stage_times"
  current=""
  echo "== stage done: $name ($dt s)"
}

# At the end of every run, pass or fail: each stage's counts and wall time, then UNMET.md, the
# one list of figures not met and parts of the specification not built (its table rows counted
# in the heading).
summary() {
  local rc=$?
  local total=$(( $(date +%s) - total_start ))
  echo "== stage counts and times"
  if [ -x "${z:-}" ] && [ -f "$stage_times" ]; then
    "$z" ci-budget --ledger "$ZETHERM_LEDGER" --stage-times "$stage_times" --seconds "$total" --table-only \
      || printf '%s\n' "${times[@]}"
  else
    printf '%s\n' "${times[@]}"
  fi
  if [ "$rc" -eq 0 ]; then
    echo "== all stages passed in $total s"
  else
    echo "== FAILED (exit $rc) after $total s${current:+, in stage: $current}"
  fi
  local rows
  rows=$(bash scripts/unmet_rows.sh)
  echo "== unmet ($rows rows)"
  cat UNMET.md
  exit "$rc"
}
trap summary EXIT

stage "build" cargo build --release --quiet
z=$PWD/target/release/zetherm
stage "unit and integration tests" cargo test --release --quiet

# The fixed sample names its cells and points: no stage runs "every described cell", so a cell
# file added under cells/ does not grow CI. The sign-off sample: the six first-release cells and
# the combinational cells the scan design (tests/cases/scan_regs.v) and the layout spine need.
signoff_cells=sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_sdfbbp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1
signoff_cells+=,sg13g2_inv_1,sg13g2_buf_1,sg13g2_buf_4,sg13g2_nand2_1,sg13g2_mux2_1

# 1. the sign-off library: the sign-off sample at the kit's typical corner, full tables
signoff=$work/signoff/sg13g2_zetherm_tt_1p20V_25C.lib
stage "characterise the sign-off sample (11 cells) at tt 1.20 V 25 C" \
  "$z" characterize --cells "$signoff_cells" --out "$work/signoff" --jobs "$jobs"

# 2. sg13g2_dfrbpq_1's delay arcs at the kit's other five corners (tests/cases/ci_kit_corners.toml),
#    against the kit's tables; at tt 1.20 V 25 C the sign-off library stands for it (the same cell
#    at the same point is not characterised twice in one run)
#    Each table at 3 of the kit's 7 index values per axis (first, middle, last), compared with
#    the kit at those 9 entries (compare::entry_errors): whole tables at the six corners are
#    reports/kit_corners.md's run
stage "characterise dfrbpq_1 delay arcs at the kit's five other corners (3x3 entries)" \
  "$z" characterize --cells sg13g2_dfrbpq_1 --points tests/cases/ci_kit_corners.toml --delay-only --sample-axes 3 --out "$work/kit" --jobs "$jobs"
# one verdict over the six corners (the sign-off library, every cell of it, at tt 1.20 V 25 C):
# every library judged, each failing one named
compare_kit() { local a=(--lib "$signoff"); for f in "$work"/kit/*.lib; do a+=(--lib "$f"); done; "$z" compare "${a[@]}"; }
stage "kit comparison at the six corners (limits: spec compare.*)" compare_kit

# 3. the timing tools: read every Liberty written, time the scan design, SDF out and in, Yosys
#    maps an RTL design and OpenSTA times the result, paths played back against ngspice, and
#    OpenSTA's report_power of the scan design against one ngspice run of the same vectors
stage "OpenSTA and Yosys read every Liberty written" "$z" tool-check "$signoff" "$work"/kit/*.lib
stage "sign-off: OpenSTA, SDF, Yosys mapping, path playback, design power (limits: spec playback.path_worst, playback.power_total)" \
  env ZETHERM_SIGNOFF_LIBS="$PWD/$signoff" cargo test --release --quiet --test playback_signoff -- --ignored --exact \
  opensta_times_scan_regs_and_round_trips_sdf yosys_maps_shift_latch_and_opensta_times_it played_back_paths_within_the_path_limit \
  power_playback_within_the_power_limit

# 3b. the layout spine: scan_regs through OpenROAD-flow-scripts, the kit's DRC and LVS, and
#     OpenSTA on the routed netlist with its SPEF and our Liberty alone; then each of its gates
#     is shown to fail on a planted miss (the unchanged files passing the same check)
spine=$work/spine
stage "layout spine: flow, DRC, LVS, SPEF and STA of scan_regs at tt 1.20 V 25 C" \
  "$z" signoff --libs "$work/signoff" --out "$spine" --jobs "$jobs"
stage "layout spine: planted misses (missing cell, unclocked register, swapped LVS pins, drawn DRC violation)" \
  env ZETHERM_SIGNOFF_OUT="$PWD/$spine" ZETHERM_SIGNOFF_LIB="$PWD/$signoff" \
  cargo test --release --quiet --test signoff_spine -- --ignored --exact within_limit_spine_sta_unchanged_passes \
  planted_miss_cell_missing_from_liberty_fails_sta planted_miss_unclocked_register_fails_sta \
  planted_miss_lvs_pins_swapped_fails planted_miss_drc_violation_drawn_fails

# 4. every arc against independent references (cell files, the kit, direct spot runs); the
#    independent constraint search and the independent internal-power run at [0][0] of every
#    table (the full check runs 3 constraint and 2 power entries)
stage "check every arc of the sign-off library" "$z" check --lib "$signoff" --jobs "$jobs" --constraint-entries 1 --power-entries 1

# 4b. entry-type faults planted into copies of the sign-off library (power, leakage, capacitance,
#     constraints, structure), each caught on its own entry and nowhere else; the reference runs
#     are the check's, from the cache
stage "planted entry-type faults in the sign-off library" \
  "$z" faults --entry-lib "$signoff" --out "$work/faults_entry" --jobs "$jobs" --constraint-entries 1 --power-entries 1

# 5. planted faults, each caught on its own arc
#    (each table at 3 of the kit's 7 index values per axis: check judges the first, middle and
#    last entry, the same numbers as a whole table's: src/validate/faults.rs SAMPLE_AXES)
stage "planted faults" "$z" faults --out "$work/faults" --jobs "$jobs"

# 6. the fit: sg13g2_dfrbpq_1's delay arcs over a 7 x 3 grid of (V, T), verified at two points
#    the fit never saw (tests/cases/verify_points.toml), worst error within spec verify.unseen_worst. Why 7 supplies:
#    the 2-device model has 13 parameters; with 5 x 3 = 15 points the clear arc's first row
#    read 7.1% off at 0.55 V -40 C, with 0.45 and 0.7 V added 1.4% worst. Each table at 3 of the
#    kit's 7 index values per axis (first, middle, last: the table's corners, edge middles and
#    centre, the extremes of slew and load; in the whole-table runs of reports/fit/verify.md
#    44 of 66 tables have their worst error at one of these 9 entries, 34 at [6][0]), in the
#    training grid and at the unseen points alike:
#    CI judges a sample of entries at 9/49 of the cost; whole tables are judged by the full
#    runs whose commands docs/fit.md gives
stage "characterise the fit's training grid (dfrbpq_1 delay arcs, 0.45-1.2 V x -40/25/125 C, 3x3 entries)" \
  "$z" characterize --cells sg13g2_dfrbpq_1 --delay-only --corner tt --vdd 0.45,0.5,0.6,0.7,0.8,1.0,1.2 \
  --temp=-40,25,125 --sample-axes 3 --out "$work/fitgrid" --jobs "$jobs" --no-tool-check
stage "fit" "$z" fit --libs "$work/fitgrid" --out "$work/fit/FIT.json"
stage "characterise the unseen points directly (3x3 entries)" \
  "$z" characterize --cells sg13g2_dfrbpq_1 --delay-only --points tests/cases/verify_points.toml \
  --sample-axes 3 --out "$work/direct" --jobs "$jobs"
stage "fit against direct runs at unseen points (limit: spec verify.unseen_worst), its Liberty read by OpenSTA and Yosys" \
  "$z" verify --fit "$work/fit/FIT.json" --corner tt --vdd 0.55,1.05 --temp=-40,85 \
  --direct-from "$work/direct" --out "$work/verify"
stage "inversion voltages at the kit's middle slew and load, each with its jackknife uncertainty, and the worst temperature per supply (no ngspice)" \
  "$z" inversion --fit "$work/fit/FIT.json" --corner tt --out "$work/inversion"

# 7. the energy side: inverter-chain Vmin by model and by sweep (limit: spec energy.vmin_agreement_v)
stage "energy: 50-stage inverter chain, Vmin model against sweep" \
  "$z" energy chain --quick --jobs "$jobs" --out "$work/energy"

# 8. Monte Carlo: 50 dies of the chain with the kit's mismatch at three supplies around Vmin;
#    the report must repeat byte for byte (fixed seed) and put Vmin,stat above the nominal Vmin
stage "Monte Carlo: 50 samples, seed 1, report identical to tests/cases/mc_tt_n50_s1.md" \
  "$z" mc --samples 50 --seed 1 --vdd 0.18,0.21,0.25 --paths 1 --jobs "$jobs" --out "$work/mc" \
  --expect tests/cases/mc_tt_n50_s1.md

# the whole run within the CI budget, by count: the ngspice time points of the ledger against
# spec/limits.toml ci.time_points (the wall time is printed, never judged)
stage "CI budget (limit: spec ci.time_points)" \
  "$z" ci-budget --ledger "$ZETHERM_LEDGER" --stage-times "$stage_times" --seconds "$(( $(date +%s) - total_start ))"
