#!/usr/bin/env bash
# Trim DAC bench: the I1 DAC's 64 codes into the fine cell's diode at each corner
# (benches/i1dac_tb.sp, schematic, ideal 50 uA reference). The trim's binary search needs every
# code step to raise I1, and the plan allows steps of at most 3% of the current below them.
# Prints each corner's smallest and largest step as "name = value", and fails on a step that
# does not rise or is over 3%, or on a run that prints no figure.
#   benches/i1dac.sh [CORNER ...]            (default tt ss ff)
#   benches/i1dac.sh --log FILE CORNER       judges the saved output of one run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/printed.sh"

judge() {
  local file=$1 corner=$2 monotonic low high
  monotonic=$(printed_flag monotonic "$file")
  low=$(printed_number min_step_pct "$file")
  high=$(printed_number max_step_pct "$file")
  if [ -z "$monotonic" ] || [ -z "$low" ] || [ -z "$high" ]; then
    echo "i1dac.sh: no DAC figures for $corner in $file" >&2
    return 1
  fi
  echo "${corner}_min_step_pct = $low"
  echo "${corner}_max_step_pct = $high"
  if [ "$monotonic" != 1 ] || ! awk -v step="$low" 'BEGIN { exit !(step > 0) }'; then
    echo "i1dac: not monotonic at $corner, smallest step $low%"
    return 1
  fi
  if ! awk -v step="$high" 'BEGIN { exit !(step <= 3) }'; then
    echo "i1dac: a step of $high% at $corner, over 3%"
    return 1
  fi
}

if [ "${1:-}" = --log ]; then
  [ $# -eq 3 ] || { echo "usage: benches/i1dac.sh --log FILE CORNER" >&2; exit 2; }
  [ -r "$2" ] || { echo "i1dac.sh: cannot read $2" >&2; exit 1; }
  judge "$2" "$3"
  exit
fi

status=0
for corner in "${@:-tt ss ff}"; do
  for each in $corner; do
    log=$root/build/i1dac/$each.log
    mkdir -p "$(dirname "$log")"
    if ! RUN_DIR=$root/build/i1dac/$each bash "$root/benches/run.sh" "$root/benches/i1dac_tb.sp" "$each" \
      > "$log" 2>&1; then
      echo "i1dac.sh: the run at $each failed, see $log" >&2
      status=1
      continue
    fi
    judge "$log" "$each" || status=1
  done
done
exit $status
