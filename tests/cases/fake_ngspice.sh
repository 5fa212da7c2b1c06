#!/usr/bin/env bash
# A stand-in for ngspice in tests/reliability.rs: `--version` answers like ngspice; `-b deck.sp`
# writes the deck's number (its line `* value N`) into results.txt after a short pause, so that
# several processes publishing one cache entry race. FAKE_NGSPICE_SLOW=1: it writes its pid to
# $FAKE_NGSPICE_PIDFILE and sleeps, for the signal test.
if [ "${1:-}" = "--version" ]; then
  echo "******"
  echo "** ngspice-45 (fake for zetherm's reliability tests)"
  exit 0
fi
deck="${2:?usage: fake_ngspice.sh -b deck.sp}"
if [ -n "${FAKE_NGSPICE_SLOW:-}" ]; then
  echo $$ >> "${FAKE_NGSPICE_PIDFILE:?}"
  exec sleep 300
fi
n=$(sed -n 's/^\* value //p' "$deck")
sleep "0.0$((RANDOM % 5))"
printf 'R %s\nDONE\n' "$n" > results.txt
