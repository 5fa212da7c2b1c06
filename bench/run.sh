#!/usr/bin/env bash
# Benchmark of the characterisation engine (issue 4), not a test. Prints and writes
# bench/report.md: wall time, summed ngspice CPU, the tool's own overhead, transient runs per
# delay-table point and bisection steps per constraint point, the cached re-run time, and the
# same job as one ngspice process per (point, table entry), all measured in this run.
# Usage: bash bench/run.sh [jobs]   (default: all cores). Takes about half an hour on 8 cores.
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
jobs="${1:-$(nproc)}"
cargo build --release --quiet
z=$PWD/target/release/zetherm
w=$PWD/work/bench
rm -rf "$w"; mkdir -p "$w"
six=sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_sdfbbp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1

run() { # name, cache, args...: runs, records wall seconds in $w/<name>.wall
  local name=$1 cache=$2; shift 2
  local t0 t1
  t0=$(date +%s.%N)
  "$z" characterize --jobs "$jobs" --cache "$cache" --out "$w/$name" --no-tool-check "$@" > "$w/$name.log" 2>&1
  t1=$(date +%s.%N)
  echo "$t1 - $t0" | bc -l > "$w/$name.wall"
}
field() { grep -o "$2" "$w/$1/zetherm_run.md" | head -1; }
cpu_of() { grep -o 'ngspice CPU [0-9.]* s' "$w/$1/zetherm_run.md" | awk '{print $3}'; }
own_of() { grep -o "zetherm's own CPU over the whole run: [0-9.]* s ([0-9.]*%" "$w/$1/zetherm_run.md" | sed 's/.*(//'; }
# transient runs per delay-table entry, from the deck logs of one cache
tran_per_entry() {
  local cache=$1 runs=0 entries=0
  for d in "$cache"/*/; do
    grep -q "zetherm delay deck" "$d/deck.sp" 2>/dev/null || continue
    runs=$((runs + $(grep -c "No. of Data Rows" "$d/ngspice.log")))
    entries=$((entries + $(grep -c "^R " "$d/results.txt")))
  done
  echo "scale=2; $runs / $entries" | bc -l
}
# ngspice CPU seconds by deck kind (delay, constraint, input power, leakage, capacitance)
cpu_by_kind() {
  for d in "$1"/*/; do
    echo "$(sed -n 's/^cpu_s //p' "$d/time.txt") $(head -1 "$d/deck.sp" | awk '{print $3}')"
  done | awk '{s[$2] += $1} END {printf "delay %.1f, constraint %.1f, input power %.1f, leakage %.1f, capacitance %.1f", s["delay"], s["constraint"], s["input"], s["leakage"], s["input-capacitance"]}'
}
steps_per_entry() { # mean over the constraint rows of the run report
  awk -F'|' '/^\| sg13g2_zetherm/ && NF > 6 && $4 ~ /[a-z]/ {s += $5; n++} END {if (n) printf "%.1f", s/n}' "$w/$1/zetherm_run.md"
}

echo "== dfrbpq_1, full arc set, tt 1.2 V 25 C, in-session loop"
run ff "$w/cache_loop" --cells sg13g2_dfrbpq_1
echo "== the same again (cached)"
run ff_cached "$w/cache_loop" --cells sg13g2_dfrbpq_1
echo "== the same as one ngspice process per (point, table entry)"
run ff_ppp "$w/cache_ppp" --cells sg13g2_dfrbpq_1 --process-per-point
echo "== the six first-release cells, tt 1.2 V 25 C"
run six "$w/cache_six" --cells "$six"

ff=$(cat "$w/ff.wall"); ffc=$(cat "$w/ff_cached.wall"); ppp=$(cat "$w/ff_ppp.wall"); sixw=$(cat "$w/six.wall")
cpu_ff=$(cpu_of ff); cpu_ppp=$(cpu_of ff_ppp); cpu_six=$(cpu_of six)
report=bench/report.md
{
  echo "# zetherm benchmark"
  echo
  echo "Measured by bench/run.sh on $(nproc) cores with --jobs $jobs, $(date -u +%Y-%m-%d). Wall times are whole runs of \`zetherm characterize\` (fresh cache unless said)."
  echo
  echo "| job | wall s | ngspice CPU s | zetherm own CPU, % of ngspice |"
  echo "|---|---|---|---|"
  printf "| dfrbpq_1 full arc set, tt 1.2 V 25 C, in-session loop | %.1f | %s | %s |\n" "$ff" "$cpu_ff" "$(own_of ff)"
  printf "| the same, cached re-run | %.2f | 0 | - |\n" "$ffc"
  printf "| the same, one ngspice process per (point, entry) | %.1f | %s | %s |\n" "$ppp" "$cpu_ppp" "$(own_of ff_ppp)"
  printf "| six first-release cells, tt 1.2 V 25 C | %.1f | %s | %s |\n" "$sixw" "$cpu_six" "$(own_of six)"
  echo
  printf "In-session loop against one process per point: %.2fx faster in wall time, %.2fx less ngspice CPU.\n" \
    "$(echo "$ppp / $ff" | bc -l)" "$(echo "$cpu_ppp / $cpu_ff" | bc -l)"
  echo
  echo "Transient runs per delay-table entry (3 scouts per point and stimulus included): in-session $(tran_per_entry "$w/cache_loop"), one process per entry $(tran_per_entry "$w/cache_ppp")."
  echo "Bisection simulations per constraint entry (after calibration): in-session $(steps_per_entry ff), one process per entry $(steps_per_entry ff_ppp)."
  echo
  echo "ngspice CPU seconds by deck kind, in-session: $(cpu_by_kind "$w/cache_loop")."
  echo "The same, one process per (point, entry) (an input-power entry is one case at one slew, a leakage entry one state): $(cpu_by_kind "$w/cache_ppp")."
} > "$report"
cat "$report"
