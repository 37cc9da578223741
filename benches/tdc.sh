#!/usr/bin/env bash
# TDC bench: the vernier's step, offset and monotonicity at each corner from the sweep of seven
# stop delays 41 ps apart that the model bench also runs (benches/tdc_tb.sp, schematic), so that
# every count is met at a different phase of the step. The architecture (Loop) asks for a step
# under 15 ps at the slow corner; the bench holds every corner to it, since the step is largest
# at ss. Prints each corner's figures as "name = value", and fails on a step over 15 ps, a sweep
# that is not monotonic, or a run that prints no figure. About two CPU minutes a corner.
#   benches/tdc.sh [CORNER ...]            (default tt ss ff, side by side in the simulator pool)
#   benches/tdc.sh --log FILE CORNER       judges the saved output of one run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/printed.sh"
limit_ps=15

judge() {
  local file=$1 corner=$2 monotonic step offset
  monotonic=$(printed_flag monotonic "$file")
  step=$(printed_number step_ps "$file")
  offset=$(printed_number offset_ps "$file")
  if [ -z "$monotonic" ] || [ -z "$step" ] || [ -z "$offset" ]; then
    echo "tdc.sh: no TDC figures for $corner in $file" >&2
    return 1
  fi
  echo "${corner}_step_ps = $step"
  echo "${corner}_offset_ps = $offset"
  echo "${corner}_monotonic = $monotonic"
  if [ "$monotonic" != 1 ]; then
    echo "tdc: not monotonic at $corner"
    return 1
  fi
  if ! awk -v step="$step" -v limit="$limit_ps" 'BEGIN { exit !(step > 0 && step <= limit) }'; then
    echo "tdc: step of $step ps at $corner, over $limit_ps ps"
    return 1
  fi
}

if [ "${1:-}" = --log ]; then
  [ $# -eq 3 ] || { echo "usage: benches/tdc.sh --log FILE CORNER" >&2; exit 2; }
  [ -r "$2" ] || { echo "tdc.sh: cannot read $2" >&2; exit 1; }
  judge "$2" "$3"
  exit
fi

corners=()
for corner in "${@:-tt ss ff}"; do
  for each in $corner; do corners+=("$each"); done
done
pids=()
for each in "${corners[@]}"; do
  mkdir -p "$root/build/tdc/$each"
  RUN_DIR=$root/build/tdc/$each bash "$root/benches/run.sh" "$root/benches/tdc_tb.sp" "$each" \
    delay_ps=20 step_ps=41 points=7 > "$root/build/tdc/$each.log" 2>&1 &
  pids+=("$!")
done
status=0
for index in "${!corners[@]}"; do
  each=${corners[$index]}
  if ! wait "${pids[$index]}"; then
    echo "tdc.sh: the run at $each failed, see $root/build/tdc/$each.log" >&2
    status=1
    continue
  fi
  judge "$root/build/tdc/$each.log" "$each" || status=1
done
exit $status
