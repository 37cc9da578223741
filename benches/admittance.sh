#!/usr/bin/env bash
# Largest average fine step of dco_fine over the I1 DAC's range at both tank frequencies.
#   benches/admittance.sh [CORNER]
# Under signoff the bank is the netlist that signoff gives (extracted once drawn); elsewhere it is
# cells/dco_fine.sp. The reference and the I1 DAC always come from their schematics.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
dir=${SIGNOFF_DIR:-$root/build/run/admittance-$corner}
parallel=${ADMITTANCE_PARALLEL:-4}
mkdir -p "$dir"
start=$(date +%s.%N)

coil_h=1.52e-9
i1_codes="1 16 32 48 62 63"
frequencies="3.72e9 3.84e9"

# Tank swing (differential peak) and common mode at fine code 128, from the model bench's
# schematic runs in the CI run of commit d470446: law_i1_8, law_i1_28 and law_i1_48 on the
# 3.84 GHz band (38.5 to 40 ns), dco63 at I1 code 63 on the same band (14 to 20 ns after the
# kick), and law_band at I1 code 28 on the 3.72 GHz band.
operating="
tt 3.84e9  8 0.664239 1.08862  law_i1_8
tt 3.84e9 28 0.759517 0.966763 law_i1_28
tt 3.84e9 48 0.789614 0.84269  law_i1_48
tt 3.84e9 63 0.801762 0.774577 dco63
tt 3.72e9 28 0.695569 0.976953 law_band
ss 3.84e9  8 0.619009 1.17658  law_i1_8
ss 3.84e9 28 0.769211 1.03687  law_i1_28
ss 3.84e9 48 0.817252 0.894944 law_i1_48
ss 3.84e9 63 0.835974 0.831921 dco63
ss 3.72e9 28 0.647308 1.04922  law_band
ff 3.84e9  8 0.719704 0.984653 law_i1_8
ff 3.84e9 28 0.767533 0.884834 law_i1_28
ff 3.84e9 48 0.78367  0.78339  law_i1_48
ff 3.84e9 63 0.790028 0.722093 dco63
ff 3.72e9 28 0.729136 0.891601 law_band
"

# Between the 3.84 GHz runs the swing and common mode are interpolated in I1 code, and below
# code 8 they are extended along the line from 8 to 28. The 3.72 GHz band has a run at code 28
# only, so its values are the 3.84 GHz ones moved by their difference at code 28. Against the
# same CI run's overlap_31 and overlap_32 runs at the trimmed codes this reads the swing within
# 0.02 V and the common mode within 0.003 V.
swing_at() {
  awk -v corner="$corner" -v freq="$1" -v code="$2" '
    $1 == corner && $2 == 3.84e9 { n++; codes[n] = $3; swing[n] = $4; common[n] = $5 }
    $1 == corner && $2 == 3.72e9 { low_code = $3; low_swing = $4; low_common = $5 }
    function line(y, at,    k) {
      for (k = 1; k < n - 1 && at > codes[k + 1]; k++) ;
      return y[k] + (y[k + 1] - y[k]) * (at - codes[k]) / (codes[k + 1] - codes[k])
    }
    END {
      if (n < 2 || low_code == "") { print "none"; exit }
      a = line(swing, code); c = line(common, code)
      if (freq != 3.84e9) {
        a += low_swing - line(swing, low_code)
        c += low_common - line(common, low_code)
      }
      printf "%.6f %.6f\n", a, c
    }' <<< "$operating"
}

# The bank as given, with the bias cells that feed its i1. The file has a name of its own,
# because signoff's netlist is cells.spice in this same folder.
{
  cat "${SIGNOFF_NETLIST:-$root/cells/dco_fine.sp}"
  echo
  cat "$root/cells/iref.sp" "$root/cells/i1dac.sp"
} > "$dir/bench_cells.spice"

pids=()
names=()
failed=0
settle_one() {
  local pid=${pids[0]} name=${names[0]}
  pids=("${pids[@]:1}")
  names=("${names[@]:1}")
  if ! wait "$pid"; then
    echo "admittance.sh: run $name failed" >&2
    cat "$dir/$name/errors.txt" >&2
    failed=1
  fi
}

: > "$dir/points.txt"
for freq in $frequencies; do
  for i1 in $i1_codes; do
    read -r amplitude common <<< "$(swing_at "$freq" "$i1")"
    [ "$amplitude" != none ] || { echo "admittance.sh: no swing for corner $corner" >&2; exit 2; }
    echo "$freq $i1 $amplitude $common" >> "$dir/points.txt"
    for fine in 0 255; do
      name=point_$(awk -v f="$freq" 'BEGIN { printf "%d", f / 1e6 }')_${i1}_$fine
      mkdir -p "$dir/$name"
      while [ "${#pids[@]}" -ge "$parallel" ]; do settle_one; done
      SIGNOFF_NETLIST=$dir/bench_cells.spice RUN_DIR=$dir/$name "$root/benches/run.sh" benches/fine_admittance_tb.sp \
        "$corner" i1code="$i1" fine="$fine" freq="$freq" amplitude="$amplitude" common="$common" \
        > "$dir/$name/figures.txt" 2> "$dir/$name/errors.txt" &
      pids+=("$!")
      names+=("$name")
    done
  done
done
while [ "${#pids[@]}" -gt 0 ]; do settle_one; done
[ "$failed" = 0 ] || exit 1

# each point's step, f dC / 2C over 255 codes with C = 1 / (w^2 L)
awk -v dir="$dir" -v coil="$coil_h" '
  function capacitance(name,    file, line, value) {
    file = dir "/" name "/figures.txt"; value = ""
    while ((getline line < file) > 0)
      if (line ~ /^capacitance_ff = -?[0-9.]+([eE][-+]?[0-9]+)?$/) { split(line, part, " = "); value = part[2] }
    close(file)
    if (value == "") { print "admittance.sh: no capacitance in " file > "/dev/stderr"; missing = 1 }
    return value
  }
  {
    freq = $1; i1 = $2; mhz = sprintf("%d", freq / 1e6)
    low = capacitance("point_" mhz "_" i1 "_0")
    high = capacitance("point_" mhz "_" i1 "_255")
    if (missing) exit 1
    tank_ff = 1e15 / ((2 * 3.14159265358979 * freq) ^ 2 * coil)
    step = freq * (low - high) / (2 * tank_ff) / 255 / 1e3
    printf "bank_change_ff_%s_i1_%d = %.4f\n", mhz, i1, low - high
    printf "fine_step_khz_%s_i1_%d = %.3f\n", mhz, i1, step
    if (!seen || step > worst) { worst = step; worst_i1 = i1; worst_mhz = mhz; seen = 1 }
  }
  END {
    if (missing || !seen) exit 1
    printf "fine_step_khz = %.3f\n", worst
    printf "fine_step_i1 = %d\n", worst_i1
    printf "fine_step_mhz = %s\n", worst_mhz
  }' "$dir/points.txt" > "$dir/figures.txt" || { echo "admittance.sh: a point has no figure" >&2; exit 1; }
cat "$dir/figures.txt"

finish=$(date +%s.%N)
times > "$dir/times.txt"
awk -v start="$start" -v finish="$finish" '
  NR == 2 {
    for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); cpu += part[1] * 60 + part[2] }
    printf "wall_s = %.1f\ncpu_s = %.1f\n", finish - start, cpu
  }' "$dir/times.txt"
