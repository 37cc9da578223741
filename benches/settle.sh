#!/usr/bin/env bash
# Settling of the DCO after start-up, with the loop's own start: codes, I1 and div_rst step
# from zero 31 ps into the run and the divider is released at 22.09 ns.
#   benches/settle.sh CORNER [I1 CODE ...]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
shift || true
codes=${*:-8 28 48 62}
dir=${RUN_DIR:-$root/build/run/settle-$corner}
bin=$root/build/bin
[ -x "$bin/measure" ] || make -s -C "$root/model" >&2
parallel=${SETTLE_PARALLEL:-3}
limit_mhz=0.1

# the coarse code of the 3.84 GHz band at each corner
coarse=$(awk -v c="$corner" '$1 == c { print $2 }' <<< "tt 305
ss 416
ff 151")
[ -n "$coarse" ] || { echo "settle.sh: unknown corner $corner" >&2; exit 2; }

# windows of one reference period, so the divider's load averages out
period=8.3333e-9
first=25e-9
last=51.6667e-9
final=60e-9

start=$(date +%s)
pids=()
for code in $codes; do
  while [ "${#pids[@]}" -ge "$parallel" ]; do wait "${pids[0]}" || exit 1; pids=("${pids[@]:1}"); done
  mkdir -p "$dir/i1_$code"
  { TIMEFORMAT='%3U %3S'
    time RUN_DIR=$dir/i1_$code "$root/benches/run.sh" benches/dco_settle_tb.sp "$corner" \
      coarse="$coarse" fine=128 i1code="$code" > "$dir/i1_$code/figures.txt" 2> "$dir/i1_$code/errors.txt"
  } 2> "$dir/i1_$code/cpu.txt" &
  pids+=("$!")
done
for pid in "${pids[@]}"; do
  wait "$pid" || { echo "settle.sh: a run failed" >&2; cat "$dir"/i1_*/errors.txt >&2; exit 1; }
done

frequency() {
  local value
  value=$("$bin/measure" frequency --file "$1" --vector 0 --level 0 --from "$2" \
    --to "$(awk -v a="$2" -v p="$period" 'BEGIN { print a + p }')" | sed -n 's/^freq_mhz = //p')
  [ -n "$value" ] || { echo "settle.sh: no frequency in $1 from $2" >&2; exit 1; }
  echo "$value"
}

failed=0
echo "corner i1_code settled_mhz error_25ns_mhz drift_25_60ns_mhz cpu_s"
for code in $codes; do
  tank=$dir/i1_$code/tank.wrdata
  at_first=$(frequency "$tank" "$first")
  at_last=$(frequency "$tank" "$last")
  settled=$(frequency "$tank" "$final")
  read -r error drift <<< "$(awk -v a="$at_first" -v b="$at_last" -v s="$settled" \
    'BEGIN { printf "%.3f %.3f", a - s, b - a }')"
  cpu=$(awk '{ print $1 + $2 }' "$dir/i1_$code/cpu.txt")
  echo "$corner $code $settled $error $drift $cpu"
  if awk -v e="$error" -v d="$drift" -v l="$limit_mhz" 'BEGIN { exit !(e > l || -e > l || d > l || -d > l) }'; then
    echo "settle.sh: $corner, I1 code $code is $error MHz from settled at 25 ns and drifts $drift MHz to 60 ns (limit $limit_mhz)" >&2
    failed=1
  fi
done
echo "wall_s = $(( $(date +%s) - start ))"
exit "$failed"
