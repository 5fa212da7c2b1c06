#!/usr/bin/env bash
# Cuts a release (an annotated git tag of HEAD, named after Cargo.toml's version). Refused while
# UNMET.md holds a row: a release promises every figure of the specification met and every part built.
set -euo pipefail
cd "$(dirname "$0")/.."
rows=$(bash scripts/unmet_rows.sh)
if [ "$rows" -ne 0 ]; then
  echo "release refused: UNMET.md holds $rows rows (figures not met, parts not built)" >&2
  exit 1
fi
version=$(sed -n 's/^version = "\(.*\)"$/\1/p' Cargo.toml | head -n 1)
git tag -a "v$version" -m "zetherm $version"
echo "tagged v$version"
