#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-ss}}
coarse=${2:-421}
i1=${3:-46}
fine=${4:-128}
kdco_hz=${5:-38e3}
ndiv=${SPUR_NDIV:-32}
dir=${SPUR_DIR:-$root/build/run/spur-$corner}
mkdir -p "$dir"
bin=$root/build/bin
[ -x "$bin/measure" ] || make -s -C "$root/model" "$bin/measure" >&2
parallel=${SPUR_PARALLEL:-2}

read -r vdd <<< "$(awk -v c="$corner" '$1 == c { print $2 }' <<< "tt 1.8
ss 1.71
ff 1.89")"
[ -n "$vdd" ] || { echo "spur.sh: unknown corner $corner" >&2; exit 2; }
vdd=${SIGNOFF_VDD:-$vdd}
ref_hz=$(sed -n 's/^ref_freq_hz *= *\([^ #]*\).*/\1/p' "$root/model/typical.params")

# The first state settles for 40 ns like the law runs, then every reference edge updates the
# code and droops the supply. The proportional path's toggle of one LSB is the code pattern.
settle_ns=40
periods=8
toggle=${SPUR_TOGGLE:-1}
droop_v=0.02
droop_ns=1
edge_ns=0.04
max_step=5p

start=$(date +%s)

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

# every run has the same breakpoints, so the step control is alike in all of them
stimulus() {
  local code_on=$1 supply_on=$2
  awk -v settle="$settle_ns" -v periods="$periods" -v ref="$ref_hz" -v vdd="$vdd" \
    -v coarse="$coarse" -v fine="$fine" -v toggle="$(( code_on * toggle ))" \
    -v droop="$(calc "$supply_on * $droop_v")" -v width="$droop_ns" -v edge="$edge_ns" 'BEGIN {
    period = 1e9 / ref
    for (b = 0; b < 9; b++) {
      printf "vc%d sc%d 0 %s\n", b, b, (int(coarse / 2 ^ b) % 2) ? vdd : 0
      printf "rc%d sc%d c%d 100\n", b, b, b
    }
    for (k = 0; k <= periods; k++) code[k] = fine + ((k % 2 == 0 && k < periods) ? toggle : 0)
    for (b = 0; b < 19; b++) {
      line = sprintf("vg%d sg%d 0 pwl(0 %s", b, b, level(fine, b))
      previous = fine
      for (k = 0; k <= periods; k++) {
        t = settle + k * period
        line = line sprintf(" %gn %s %gn %s", t, level(previous, b), t + edge, level(code[k], b))
        previous = code[k]
      }
      print line ")"
      printf "rg%d sg%d g%d 100\n", b, b, b
    }
    line = "vsupply source 0 pwl(0 " vdd
    for (k = 0; k <= periods; k++) {
      t = settle + k * period
      line = line sprintf(" %gn %s %gn %s %gn %s", t, vdd, t + width / 2, vdd - droop, t + width, vdd)
    }
    print line ")"
    printf ".param stop_time=%gn\n", settle + periods * period + 0.5
  }
  function level(value, bit) {
    if (bit < 4) return (int(value / 2 ^ bit) % 2) ? vdd : 0
    return (int(value / 16) >= bit - 3) ? vdd : 0
  }'
}

pids=()
names=()
launch() {
  local name=$1 code_on=$2 supply_on=$3
  mkdir -p "$dir/$name"
  stimulus "$code_on" "$supply_on" > "$dir/$name/stimulus.spice"
  while [ "${#pids[@]}" -ge "$parallel" ]; do settle_one; done
  { TIMEFORMAT='%3U %3S'
    time RUN_DIR=$dir/$name "$root/benches/run.sh" benches/dco_spur_tb.sp "$corner" i1code="$i1" ndiv="$ndiv" \
      max_step="$max_step" > "$dir/$name/figures.txt" 2> "$dir/$name/errors.txt"
  } 2> "$dir/$name/cpu.txt" &
  pids+=("$!")
  names+=("$name")
}
settle_one() {
  local pid=${pids[0]} name=${names[0]}
  pids=("${pids[@]:1}")
  names=("${names[@]:1}")
  if ! wait "$pid"; then
    echo "spur.sh: run $name failed" >&2
    cat "$dir/$name/errors.txt" >&2
    exit 1
  fi
}

# one cause at a time, and all of them together; the divider runs in every one
launch divider 0 0
launch code 1 0
launch supply 0 1
launch all 1 1
while [ "${#pids[@]}" -gt 0 ]; do settle_one; done

# tones at f_ref/2, f_ref and 2 f_ref over whole reference periods after the settle
from=$(calc "$settle_ns * 1e-9")
to=$(calc "($settle_ns * 1e-9) + $periods / $ref_hz")
for name in divider code supply all; do
  "$bin/measure" spur --file "$dir/$name/tank.wrdata" --vector 0 --level 0 --from "$from" --to "$to" \
    --ref-hz "$ref_hz" > "$dir/$name/spur.txt" || { echo "spur.sh: no phase reading in $name" >&2; exit 1; }
done

figure() {
  local value
  value=$(sed -n "s/^$1 = \(.*\)$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "spur.sh: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

# a part is its run's tone less the divider run's, as a phasor
dbc() { calc "20 * log($1 / 2) / log(10)"; }
spur=-1e9
for harmonic in half 1 2; do
  read -r divider_re divider_im <<< "$(figure "tone_${harmonic}_rad" "$dir/divider/spur.txt")"
  sum=$(calc "sqrt(($divider_re) ^ 2 + ($divider_im) ^ 2)")
  echo "spur_divider_${harmonic}_dbc = $(dbc "$sum")"
  for name in code supply all; do
    read -r re im <<< "$(figure "tone_${harmonic}_rad" "$dir/$name/spur.txt")"
    part=$(calc "sqrt(($re - ($divider_re)) ^ 2 + ($im - ($divider_im)) ^ 2)")
    echo "spur_${name}_${harmonic}_dbc = $(dbc "$part")"
    [ "$name" = all ] || sum=$(calc "$sum + $part")
    [ "$name" = all ] && echo "spur_run_${harmonic}_dbc = $(dbc "$(calc "sqrt(($re) ^ 2 + ($im) ^ 2)")")"
  done
  echo "spur_sum_${harmonic}_dbc = $(dbc "$sum")"
  if awk -v a="$(dbc "$sum")" -v b="$spur" 'BEGIN { exit !(a > b) }'; then
    spur=$(dbc "$sum")
  fi
done

# the toggle through the fitted gain: a square wave of +-K toggle/2 at f_ref/2 integrates to a
# triangle of phase, whose first harmonic is 8/pi^2 of its peak
peak=$(calc "2 * 3.14159265358979 * $kdco_hz * $toggle / 2 / (2 * $ref_hz)")
echo "spur_code_half_fitted_dbc = $(dbc "$(calc "8 / 3.14159265358979 ^ 2 * $peak")")"
echo "spur_dbc = $spur"

cpu=0
for name in divider code supply all; do
  echo "spur_${name}_cpu_s = $(awk '{ print $1 + $2 }' "$dir/$name/cpu.txt")"
  cpu=$(calc "$cpu + $(awk '{ print $1 + $2 }' "$dir/$name/cpu.txt")")
done
echo "spur_cpu_s = $cpu"
echo "spur_wall_s = $(( $(date +%s) - start ))"
