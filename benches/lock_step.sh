#!/usr/bin/env bash
# DCO frequency step as lock rises and opens the vbp filter, against a run that keeps lock low.
#   benches/lock_step.sh [CORNER] [coarse=CODE] [i1code=CODE] [fine=CODE]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-${SIGNOFF_CORNER:-ss}}
shift $(( $# >= 1 ? 1 : 0 ))
dir=${RUN_DIR:-$root/build/run/lock_step-$corner}
bin=$root/build/bin
[ -x "$bin/measure" ] || make -s -C "$root/model" "$bin/measure" >&2
mkdir -p "$dir"
start=$(date +%s)

# codes of the N = 32 trim at each corner
read -r coarse i1code fine <<< "$(awk -v c="$corner" '$1 == c { print $2, $3, $4 }' <<< "tt 307 24 128
ss 418 46 155
ff 150 20 128")"
[ -n "$coarse" ] || { echo "lock_step.sh: unknown corner $corner" >&2; exit 2; }
for assignment in "$@"; do
  case $assignment in
    coarse=*) coarse=${assignment#*=} ;;
    i1code=*) i1code=${assignment#*=} ;;
    fine=*) fine=${assignment#*=} ;;
    *) echo "lock_step.sh: unknown setting $assignment" >&2; exit 2 ;;
  esac
done
echo "lock_coarse = $coarse"
echo "lock_i1code = $i1code"
echo "lock_fine = $fine"

# windows of one reference period, three before the edge and twelve after it
period=8.3333e-9
lock_ns=40
before=3
after=12
stop_ns=$(awk -v l="$lock_ns" -v n="$after" -v p="$period" 'BEGIN { printf "%.4f", l + n * p * 1e9 + 0.5 }')

pids=()
for run in lock held; do
  mkdir -p "$dir/$run"
  level=$([ "$run" = lock ] && echo 1 || echo 0)
  { TIMEFORMAT='%3U %3S'
    time RUN_DIR=$dir/$run "$root/benches/run.sh" benches/dco_lock_tb.sp "$corner" coarse="$coarse" \
      i1code="$i1code" fine="$fine" lock_at="${lock_ns}n" lock_level="$level" stop="${stop_ns}n" \
      > "$dir/$run/figures.txt" 2> "$dir/$run/errors.txt"
  } 2> "$dir/$run/cpu.txt" &
  pids+=("$!")
done
for pid in "${pids[@]}"; do
  wait "$pid" || { echo "lock_step.sh: a run failed" >&2; cat "$dir"/*/errors.txt >&2; exit 1; }
done

frequency() {
  local value
  value=$("$bin/measure" frequency --file "$1" --vector 0 --level 0 --from "$2" --to "$3" |
    sed -n 's/^freq_mhz = //p')
  [ -n "$value" ] || { echo "lock_step.sh: no frequency in $1 from $2" >&2; exit 1; }
  echo "$value"
}
average() {
  awk -v from="$2" -v to="$3" -v column="$4" 'NR > 1 && $1 >= from && $1 <= to {
      if (n++) area += ($column + last) / 2 * ($1 - time); else first = $1
      time = $1; last = $column
    }
    END { if (n < 2) exit 1; printf "%.6f", area / (time - first) }' "$1" ||
    { echo "lock_step.sh: no samples in $1 from $2" >&2; exit 1; }
}

# Each window's figure is the lock run less the held run. Before the edge the two runs are the
# same circuit, so their difference there is the reading's own error.
echo "window from_ns lock_mhz held_mhz step_khz vbp_step_mv vbp_less_diode_mv"
worst_before=0
steps=()
for ((k = -before; k < after; k++)); do
  from=$(awk -v l="$lock_ns" -v k="$k" -v p="$period" 'BEGIN { printf "%.6e", l * 1e-9 + k * p + (k >= 0 ? 0.2e-9 : 0) }')
  to=$(awk -v f="$from" -v p="$period" 'BEGIN { printf "%.6e", f + p }')
  locked=$(frequency "$dir/lock/tank.wrdata" "$from" "$to")
  held=$(frequency "$dir/held/tank.wrdata" "$from" "$to")
  vbp_lock=$(average "$dir/lock/bias.wrdata" "$from" "$to" 2)
  diode_lock=$(average "$dir/lock/bias.wrdata" "$from" "$to" 4)
  vbp_held=$(average "$dir/held/bias.wrdata" "$from" "$to" 2)
  read -r step vstep offset <<< "$(awk -v a="$locked" -v b="$held" -v v="$vbp_lock" -v w="$vbp_held" -v d="$diode_lock" \
    'BEGIN { printf "%.2f %.4f %.4f", (a - b) * 1e3, (v - w) * 1e3, (v - d) * 1e3 }')"
  echo "$k $(awk -v f="$from" 'BEGIN { printf "%.2f", f * 1e9 }') $locked $held $step $vstep $offset"
  if [ "$k" -lt 0 ]; then
    worst_before=$(awk -v a="$step" -v b="$worst_before" 'BEGIN { a = (a < 0) ? -a : a; print (a > b) ? a : b }')
  else
    steps+=("$step")
    last_vstep=$vstep
  fi
done
echo "lock_step_before_khz = $worst_before"
echo "lock_step_first_khz = ${steps[0]}"
echo "lock_step_last_khz = ${steps[-1]}"
echo "lock_vbp_step_mv = $last_vstep"
# supply power after the edge, from the source's voltage and current
supply=$(sed -n 's/^\.param vdd=//p' "$dir/lock/header.spice")
from=$(awk -v l="$lock_ns" 'BEGIN { printf "%.6e", l * 1e-9 + 0.2e-9 }')
to=$(awk -v s="$stop_ns" 'BEGIN { printf "%.6e", (s - 0.5) * 1e-9 }')
for run in lock held; do
  current=$(average "$dir/$run/supply.wrdata" "$from" "$to" 4)
  echo "lock_${run}_power_mw = $(awk -v v="$supply" -v i="$current" 'BEGIN { printf "%.3f", -v * i * 1e3 }')"
done
for run in lock held; do echo "lock_${run}_cpu_s = $(awk '{ print $1 + $2 }' "$dir/$run/cpu.txt")"; done
echo "lock_wall_s = $(( $(date +%s) - start ))"
