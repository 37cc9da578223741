#!/usr/bin/env bash
# Fine bank over the band-tracking window at one corner and I1 code: the largest upper-unit
# boundary step and the 20-code gains against a quadratic law through the same points.
#   benches/fine_window.sh CORNER I1_CODE [NAME=VALUE ...]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
i1=$2
shift 2
dir=${RUN_DIR:-$root/build/run/fine_window-$corner-$i1}
mkdir -p "$dir"

printf '%s\n' 384 404 424 444 447 448 464 484 504 511 512 524 544 564 575 576 584 604 624 639 \
  > "$dir/codes.txt"
RUN_DIR=$dir/table "$root/benches/fine_table.sh" "$corner" "$dir/codes.txt" i1code="$i1" "$@" \
  > "$dir/table.txt"
[ "$(wc -l < "$dir/table.txt")" -eq 20 ] || { echo "fine_window.sh: table incomplete" >&2; exit 1; }

awk '
  { code[NR] = $1; cap[NR] = $2; n = NR }
  END {
    # least squares c = a + b x + d x^2, x centred on the window
    for (i = 1; i <= n; i++) {
      x = (code[i] - 512) / 128
      s0 += 1; s1 += x; s2 += x * x; s3 += x ^ 3; s4 += x ^ 4
      t0 += cap[i]; t1 += cap[i] * x; t2 += cap[i] * x * x
    }
    det = s0 * (s2 * s4 - s3 * s3) - s1 * (s1 * s4 - s3 * s2) + s2 * (s1 * s3 - s2 * s2)
    a = (t0 * (s2 * s4 - s3 * s3) - s1 * (t1 * s4 - s3 * t2) + s2 * (t1 * s3 - s2 * t2)) / det
    b = (s0 * (t1 * s4 - t2 * s3) - t0 * (s1 * s4 - s3 * s2) + s2 * (s1 * t2 - t1 * s2)) / det
    d = (s0 * (s2 * t2 - s3 * t1) - s1 * (s1 * t2 - s2 * t1) + t0 * (s1 * s3 - s2 * s2)) / det
    for (i = 1; i <= n; i++) at[code[i]] = cap[i]
    largest = 0
    for (boundary = 448; boundary <= 576; boundary += 64) {
      x = (boundary - 512) / 128
      slope = -(b + 2 * d * x) / 128
      steps = (at[boundary - 1] - at[boundary]) / slope
      printf "boundary_%d_steps = %.2f\n", boundary, steps
      if (steps > largest || -steps > largest) largest = (steps < 0) ? -steps : steps
    }
    high = -1e9; low = 1e9
    for (start = 384; start <= 604; start += 20) {
      x0 = (start - 512) / 128; x1 = (start + 20 - 512) / 128
      law = (a + b * x0 + d * x0 * x0) - (a + b * x1 + d * x1 * x1)
      gain = (at[start] - at[start + 20]) / law * 100 - 100
      printf "gain20_%d_pct = %.1f\n", start, gain
      if (gain > high) high = gain
      if (gain < low) low = gain
    }
    printf "mean_step_ff = %.6f\n", (at[384] - at[639]) / 255
    printf "fine_boundary_max_steps = %.2f\n", largest
    printf "fine_gain20_max_pct = %.1f\n", high
    printf "fine_gain20_min_pct = %.1f\n", low
  }' "$dir/table.txt"
