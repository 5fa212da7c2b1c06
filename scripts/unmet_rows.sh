#!/usr/bin/env bash
# Prints the number of rows of UNMET.md's table (table lines less the header and its separator).
set -euo pipefail
cd "$(dirname "$0")/.."
awk '/^\|/ && !/^\|[-| ]*\|$/ {n++} END {print (n > 0 ? n - 1 : 0)}' UNMET.md
