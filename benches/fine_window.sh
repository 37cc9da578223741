#!/usr/bin/env bash
# Fine bank over the band-tracking window at one corner and I1 code: the steps at the 16-cell
# group boundaries 64, 128 and 192 and the 20-code gains against a cubic law through the points.
#   benches/fine_window.sh CORNER I1_CODE [NAME=VALUE ...]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
i1=$2
shift 2
dir=${RUN_DIR:-$root/build/run/fine_window-$corner-$i1}
mkdir -p "$dir"

# each boundary code is read right after its lower neighbour
printf '%s\n' 52 62 63 64 65 72 92 112 126 127 128 129 132 152 172 190 191 192 193 204 \
  > "$dir/codes.txt"
RUN_DIR=$dir/table "$root/benches/fine_table.sh" "$corner" "$dir/codes.txt" i1code="$i1" "$@" \
  > "$dir/table.txt"
[ "$(wc -l < "$dir/table.txt")" -eq 20 ] || { echo "fine_window.sh: table incomplete" >&2; exit 1; }

awk '
  { code[NR] = $1; cap[NR] = $2; n = NR }
  END {
    # least squares c = p0 + p1 x + p2 x^2 + p3 x^3, x centred on the window
    for (i = 1; i <= n; i++) {
      x = (code[i] - 128) / 76
      for (r = 0; r < 4; r++) {
        rhs[r] += cap[i] * x ^ r
        for (k = 0; k < 4; k++) normal[r, k] += x ^ (r + k)
      }
    }
    for (r = 0; r < 4; r++)
      for (k = r + 1; k < 4; k++) {
        ratio = normal[k, r] / normal[r, r]
        for (j = r; j < 4; j++) normal[k, j] -= ratio * normal[r, j]
        rhs[k] -= ratio * rhs[r]
      }
    for (r = 3; r >= 0; r--) {
      sum = rhs[r]
      for (j = r + 1; j < 4; j++) sum -= normal[r, j] * p[j]
      p[r] = sum / normal[r, r]
    }

    for (i = 1; i <= n; i++) at[code[i]] = cap[i]
    largest = 0
    for (boundary = 64; boundary <= 192; boundary += 64) {
      x = (boundary - 0.5 - 128) / 76
      slope = -(p[1] + 2 * p[2] * x + 3 * p[3] * x * x) / 76
      steps = (at[boundary - 1] - at[boundary]) / slope
      printf "boundary_%d_steps = %.3f\n", boundary, steps
      if (steps > largest || -steps > largest) largest = (steps < 0) ? -steps : steps
    }

    high = -1e9; low = 1e9
    for (start = 52; start < 192; start += 20) {
      x0 = (start - 128) / 76; x1 = (start + 20 - 128) / 76
      law = 0
      for (r = 0; r < 4; r++) law += p[r] * (x0 ^ r - x1 ^ r)
      gain = (at[start] - at[start + 20]) / law * 100 - 100
      printf "gain20_%d_pct = %.2f\n", start, gain
      if (gain > high) high = gain
      if (gain < low) low = gain
    }
    printf "mean_step_ff = %.6f\n", (at[52] - at[204]) / 152
    printf "fine_boundary_max_steps = %.3f\n", largest
    printf "fine_gain20_max_pct = %.2f\n", high
    printf "fine_gain20_min_pct = %.2f\n", low
  }' "$dir/table.txt"
