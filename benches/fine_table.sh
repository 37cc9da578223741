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

# one pwl a bit, switching 20 ps before each window
mapfile -t codes < <(grep -E '^[0-9]+' "$codes_file" | awk '{print $1}')
awk -v settle="$settle" -v cycles="$cycles" -v freq="$freq" -v count="${#codes[@]}" '
  { code[NR - 1] = $1 }
  END {
    window = (settle + cycles) / freq
    printf ".param codes=%d\n", count
    for (bit = 0; bit < 10; bit++) {
      line = sprintf("vf%d sf%d 0 pwl(0 %d", bit, bit, int(code[0] / 2 ^ bit) % 2)
      for (i = 1; i < count; i++) {
        level = int(code[i] / 2 ^ bit) % 2
        previous = int(code[i - 1] / 2 ^ bit) % 2
        if (level != previous)
          line = line sprintf(" %.6e %d %.6e %d", i * window - 20e-12, previous, i * window, level)
      }
      print line ")"
    }
  }' <(printf '%s\n' "${codes[@]}") > "$dir/steps.spice"

RUN_DIR=$dir "$root/benches/run.sh" benches/fine_table_tb.sp "$corner" "$@" > "$dir/figures.txt"
paste <(printf '%s\n' "${codes[@]}") \
  <(awk '/^window_capacitance_ff/ {print $3}' "$dir/figures.txt") \
  <(awk '/^window_conductance_us/ {print $3}' "$dir/figures.txt")
