#!/usr/bin/env bash
# Smallest fine step over every code at both ends of the I1 range, for one mismatch sample.
#   benches/fine.sh [CORNER] [NAME=VALUE ...]
# Under signoff the sample comes with SIGNOFF_HEADER. Elsewhere SEED=N draws sample N, and
# without SEED the run has no mismatch.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-${SIGNOFF_CORNER:-tt}}
shift $(( $# >= 1 ? 1 : 0 ))
seed=${SIGNOFF_SEED:-${SEED:-}}
dir=${SIGNOFF_DIR:-$root/build/run/fine-$corner${seed:+-seed$seed}}
mkdir -p "$dir"
start=$(date +%s.%N)

i1_low=1
i1_high=62
freq=3.84e9
coil=1.5e-9

RUN_DIR=$dir SEED=$seed "$root/benches/run.sh" benches/fine_tb.sp "$corner" \
  i1low=$i1_low i1high=$i1_high freq=$freq "$@" > /dev/null

# cs at every code as code 0 plus the groups it takes out, mapped to the tank as a + b/cs
awk -v low="$i1_low" -v high="$i1_high" -v freq="$freq" -v coil="$coil" '
  function fail(message) { print "fine.sh: " message > "/dev/stderr"; failed = 1; exit 1 }
  function number(text) { return text ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
  function superposed(i1, c,    total, bit, group) {
    total = group_cs[i1, "none"]
    for (bit = 0; bit < 4; bit++)
      if (int(c / 2 ^ bit) % 2) total += group_cs[i1, "b" bit] - group_cs[i1, "none"]
    for (group = 1; group <= 15; group++)
      if (int(c / 16) >= group) total += group_cs[i1, "t" group] - group_cs[i1, "none"]
    return total
  }
  BEGIN {
    tank_ff = 1e15 / ((2 * 3.14159265358979 * freq) ^ 2 * coil)
    scale = freq / (2 * tank_ff) * 1e-3
  }
  $1 == "group" || $1 == "code" || $1 == "swing" { kind = $1; i1 = $2; key = $3; next }
  $1 == "cs_ff" || $1 == "tank_ff" {
    if (kind == "" || $2 != "=" || !number($3)) fail("unreadable line after " kind " " i1 " " key ": " $0)
    if (kind == "group") { group_cs[i1, key] = $3; groups[i1]++ }
    if (kind == "code") { direct[i1, key] = $3; checks[i1] = checks[i1] " " key }
    if (kind == "swing") { swing[i1, key] = $3; swings[i1] = swings[i1] " " key }
    kind = ""
  }
  END {
    if (failed) exit 1
    worst = 1e30; best = -1e30; widest_gap = 0
    for (pass = 1; pass <= 2; pass++) {
      i1 = (pass == 1) ? low : high
      if (groups[i1] != 20) fail("I1 code " i1 ": " groups[i1] + 0 " of 20 group readings")
      for (c = 0; c < 256; c++) {
        cs[c] = superposed(i1, c)
        if (cs[c] <= 0) fail("I1 code " i1 ": cs at code " c " is " cs[c] " fF")
      }

      # superposition against whole codes
      n = split(checks[i1], list, " ")
      if (n != 5) fail("I1 code " i1 ": " n " of 5 whole codes read in small signal")
      for (k = 1; k <= n; k++) {
        gap = direct[i1, list[k]] - cs[list[k]]
        if (gap < 0) gap = -gap
        if (gap > widest_gap) widest_gap = gap
      }

      # least squares tank = a + b/cs
      n = split(swings[i1], list, " ")
      if (n != 3) fail("I1 code " i1 ": " n " of 3 transient codes")
      sx = sy = sxx = sxy = 0
      for (k = 1; k <= n; k++) {
        x = 1 / cs[list[k]]; y = swing[i1, list[k]]
        sx += x; sy += y; sxx += x * x; sxy += x * y
      }
      b = (n * sxy - sx * sy) / (n * sxx - sx * sx)
      a = (sy - b * sx) / n
      residual = 0
      for (k = 1; k <= n; k++) {
        gap = swing[i1, list[k]] - (a + b / cs[list[k]])
        if (gap < 0) gap = -gap
        if (gap > residual) residual = gap
      }

      for (c = 0; c < 255; c++) {
        step = scale * b * (1 / cs[c] - 1 / cs[c + 1])
        if (step < worst) { worst = step; worst_code = c + 1; worst_i1 = i1 }
        if (step > best) best = step
      }
      span = scale * b * (1 / cs[0] - 1 / cs[255])
      printf "mean_step_khz_i1_%d = %.3f\n", i1, span / 255
      printf "range_mhz_i1_%d = %.4f\n", i1, span * 1e-3
      printf "cs_step_af_i1_%d = %.2f\n", i1, (cs[0] - cs[255]) / 255 * 1e3
      printf "fit_residual_af_i1_%d = %.2f\n", i1, residual * 1e3
      cell = (cs[0] - cs[255]) / 255
    }
    if (widest_gap > 0.01 * cell)
      fail("whole codes differ from the sum of the groups by " widest_gap * 1e3 " af, over 1% of a cell")
    printf "superposition_gap_af = %.3f\n", widest_gap * 1e3
    printf "min_step_khz = %.3f\n", worst
    printf "min_step_code = %d\n", worst_code
    printf "min_step_i1 = %d\n", worst_i1
    printf "max_step_khz = %.3f\n", best
  }' "$dir/run.log" > "$dir/figures.txt"
cat "$dir/figures.txt"

# times runs in this shell, since a subshell starts with no children's time
finish=$(date +%s.%N)
times > "$dir/times.txt"
awk -v start="$start" -v finish="$finish" '
  NR == 2 {
    for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); cpu += part[1] * 60 + part[2] }
    printf "wall_s = %.1f\ncpu_s = %.1f\n", finish - start, cpu
  }' "$dir/times.txt"
