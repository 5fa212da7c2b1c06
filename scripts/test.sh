#!/usr/bin/env bash
# The project's test command: unit and integration tests, then the fixed ngspice sample that
# CI runs on every landing. Prints the time of each stage; exits non-zero on any miss.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR="${TMPDIR:-/tmp}"
work=work/ci
if [ "${CI:-}" = "true" ]; then
  # CI: nothing carried over; every model is written afresh
  rm -rf "$work"
fi
mkdir -p "$work"
export ZETHERM_CACHE="$PWD/$work/cache"
jobs="${ZETHERM_JOBS:-$(nproc)}"
total_start=$(date +%s)
stage() {
  local name="$1"; shift
  local t0; t0=$(date +%s)
  echo "== stage: $name"
  "$@"
  echo "== stage done: $name ($(( $(date +%s) - t0 )) s)"
}

stage "build" cargo build --release --quiet
z=./target/release/zetherm
stage "unit and integration tests" cargo test --release --quiet

# ngspice sample: sg13g2_dfrbpq_1 at the kit's six corners, compared with the kit's tables
kitlibs() { ls "$work"/kit/*.lib; }
stage "characterise dfrbpq_1 at the kit's six corners" \
  "$z" characterize --cells sg13g2_dfrbpq_1 --kit-corners --out "$work/kit" --jobs "$jobs"
compare_all() {
  for f in $(kitlibs); do "$z" compare --lib "$f" --max-median 0.25; done
}
stage "kit comparison (median at most 25%)" compare_all
stage "OpenSTA and Yosys read every Liberty" "$z" tool-check $(kitlibs)

echo "== all stages passed in $(( $(date +%s) - total_start )) s"
