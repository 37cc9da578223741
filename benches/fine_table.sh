#!/usr/bin/env bash
# Fine bank capacitance over a list of codes in one transient.
#   benches/fine_table.sh CORNER CODES_FILE [NAME=VALUE ...]
# CODES_FILE holds one fine code a line. Prints "code capacitance_ff conductance_us" a line.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
codes_file=$2
shift 2
dir=${RUN_DIR:-$root/build/run/fine_table-$corner}
mkdir -p "$dir"

settle=40
cycles=8
freq=3.84e9
for assignment in "$@"; do
  case $assignment in
    settle_cycles=*) settle=${assignment#*=} ;;
    cycles=*) cycles=${assignment#*=} ;;
    freq=*) freq=${assignment#*=} ;;
  esac
done

# one pwl a group input, switching 20 ps before each window. g0..g3 take the code's four low
# bits and g4..g18 the thermometer of its upper four, the decode the logic does.
mapfile -t codes < <(grep -E '^[0-9]+' "$codes_file" | awk '{print $1}')
awk -v settle="$settle" -v cycles="$cycles" -v freq="$freq" -v count="${#codes[@]}" '
  function level(c, g) {
    if (g < 4) return int(c / 2 ^ g) % 2
    return (int(c / 16) >= g - 3) ? 1 : 0
  }
  { code[NR - 1] = $1 }
  END {
    window = (settle + cycles) / freq
    printf ".param codes=%d\n", count
    for (g = 0; g < 19; g++) {
      line = sprintf("vg%d sg%d 0 pwl(0 %d", g, g, level(code[0], g))
      for (i = 1; i < count; i++) {
        now = level(code[i], g)
        before = level(code[i - 1], g)
        if (now != before)
          line = line sprintf(" %.6e %d %.6e %d", i * window - 20e-12, before, i * window, now)
      }
      print line ")"
    }
  }' <(printf '%s\n' "${codes[@]}") > "$dir/steps.spice"

RUN_DIR=$dir "$root/benches/run.sh" benches/fine_table_tb.sp "$corner" "$@" > "$dir/figures.txt"
paste <(printf '%s\n' "${codes[@]}") \
  <(awk '/^window_capacitance_ff/ {print $3}' "$dir/figures.txt") \
  <(awk '/^window_conductance_us/ {print $3}' "$dir/figures.txt")
