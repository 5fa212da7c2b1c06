#!/usr/bin/env bash
# The CI sample's wall time on 2 cores (spec ci.cores), measured as CI runs it: a clean clone of
# HEAD beside a copy of ../shared, CI=true, an empty HOME, pinned to two cores with taskset.
# Writes bench/ci_report.md: the stage table of that run (ngspice processes, analyses, time
# points, ngspice CPU and wall time per stage) and its total. Not a test: the wall time moves
# with what else the machine runs, so run it on a quiet machine for the figure UNMET.md holds;
# CI itself judges the counts (spec ci.time_points), never the clock.
# Usage: bash bench/ci.sh [cpu-list]   (default 0,1: the cores taskset pins the run to)
set -euo pipefail
cd "$(dirname "$0")/.."
cpus="${1:-0,1}"
n=$(( $(echo "$cpus" | tr ',' '\n' | wc -l) ))
case "$cpus" in *-*) echo "give the cores as a list (0,1), not a range" >&2; exit 2 ;; esac
[ -d ../shared ] || { echo "../shared is not beside this clone" >&2; exit 2; }
d=$(mktemp -d)
git clone -q . "$d/main"
cp -r ../shared "$d/shared"
rev=$(git rev-parse --short HEAD)
start=$(date -u +%Y-%m-%dT%H:%MZ)
# the toolchain stays where it is installed; only HOME is fresh, as in CI
rustup_home="${RUSTUP_HOME:-$HOME/.rustup}"
rc=0
( cd "$d/main" && CI=true HOME="$(mktemp -d)" RUSTUP_HOME="$rustup_home" taskset -c "$cpus" bash .ci/run ) \
  > "$d/ci.out" 2>&1 || rc=$?
report=bench/ci_report.md
{
  echo "# The CI sample on $n cores"
  echo
  echo "\`bash bench/ci.sh $cpus\` on commit $rev, started $start: a clean clone, CI=true, an empty HOME, \`taskset -c $cpus\` ($(nproc) cores on the machine). Exit status $rc."
  echo
  table=$(awk '/^== stage counts and times/ {on = 1} /^== unmet/ {on = 0} on && /^\|/' "$d/ci.out")
  echo "${table:-(no stage table: see $d/ci.out)}"
  echo
  # which count tracks the wall time: Pearson r over the stages that ran ngspice, and the wall
  # time per time point of those stages against the time of the stages without ngspice
  echo "$table" | awk -F'|' '
    function r(k,   n, i, mx, my, sxy, sxx, syy) {
      for (i = 1; i <= m; i++) { mx += x[k, i]; my += w[i] }
      mx /= m; my /= m
      for (i = 1; i <= m; i++) { sxy += (x[k, i] - mx) * (w[i] - my); sxx += (x[k, i] - mx)^2; syy += (w[i] - my)^2 }
      return (sxx > 0 && syy > 0) ? sxy / sqrt(sxx * syy) : 0
    }
    $2 ~ /^ (stage|total|---)/ || $2 ~ /^-/ || NF < 8 { next }
    { gsub(/ /, "", $7) }
    $7 == "-" { next }
    $5 + 0 == 0 { fixed += $7; next }
    { m++; for (k = 3; k <= 6; k++) x[k, m] = $k + 0; w[m] = $7 + 0; pts += $5; wall += $7 }
    END {
      if (m < 2) exit
      printf "Correlation with the stage wall time over the %d stages that ran ngspice: processes r = %.3f, analyses r = %.3f, time points r = %.3f (ngspice CPU, information: r = %.3f).\n", m, r(3), r(4), r(5), r(6)
      printf "Those stages: %.0f s for %d time points, %.0f us per time point; the stages without ngspice: %.0f s.\n", wall, pts, 1e6 * wall / pts, fixed
    }'
  echo
  awk '/^== (all stages passed|FAILED)/' "$d/ci.out"
} > "$report"
cat "$report"
echo "full output: $d/ci.out"
exit "$rc"
