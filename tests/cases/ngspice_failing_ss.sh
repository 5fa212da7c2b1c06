#!/usr/bin/env bash
# ngspice for tests/reliability.rs's partial-failure test: fails every deck that loads the
# mos_ss section (as a non-converging corner would), runs the real ngspice on the others.
if [ "${1:-}" = "-b" ] && grep -q 'mos_ss' "${2:?}"; then
  echo "planted failure: mos_ss deck" >&2
  exit 1
fi
exec ngspice "$@"
