#!/usr/bin/env bash
# Phase noise by source from one run of benches/dco_noise.sh, as a PNG.
#   doc/notes/noise_plot.sh RUN_DIR OUTPUT.png [TITLE]
set -euo pipefail

dir=$1
output=$2
title=${3:-DCO phase noise by source}
table=$(mktemp)
trap 'rm -f "$table"' EXIT

# Each part goes as a power of the offset through its 1 and 10 MHz values, and the carrier part
# is flat, so every term falls as 1/f^2 on top of its own slope.
awk 'function part(low, high, f) {
    if (low <= 0 || high <= 0) return 0
    return low * (f / 1e6) ^ (log(high / low) / log(10))
  }
  { name[++count] = $1; carrier[count] = $2; base_1[count] = $3; base_10[count] = $4; flicker_1[count] = $5; flicker_10[count] = $6 }
  END {
    line = "offset"
    for (k = 1; k <= count; k++) line = line " " name[k]
    print line " total"
    for (step = 0; step <= 60; step++) {
      f = 1e5 * 10 ^ (step / 20)
      scale = 2 * (2 * 3.14159265358979 * f) ^ 2
      line = sprintf("%.6e", f)
      sum = 0
      for (k = 1; k <= count; k++) {
        value = carrier[k] + part(base_1[k], base_10[k], f) + part(flicker_1[k], flicker_10[k], f)
        sum += value
        line = line sprintf(" %.3f", 10 * log(value / scale + 1e-300) / log(10))
      }
      print line sprintf(" %.3f", 10 * log(sum / scale) / log(10))
    }
  }' <(awk '{ print $2 + $3 + $5, $0 }' "$dir/sources.txt" | sort -g -r | cut -d ' ' -f 2-) > "$table"

columns=$(head -n 1 "$table" | wc -w)
titles=$(head -n 1 "$table" | tr ' ' '\n' | sed '1d;$d' | tr '_' ' ' | sed 's/.*/"&"/' | paste -sd ,)
gnuplot <<EOF
set terminal pngcairo size 720,460 font "sans,10" noenhanced
set output "$output"
set title "$title"
set logscale x
set xtics ("100 kHz" 1e5, "1 MHz" 1e6, "10 MHz" 1e7, "100 MHz" 1e8)
set xrange [1e5:1e8]
set yrange [-170:-70]
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key outside right top
set datafile columnheaders
array titles[$columns - 2] = [$titles]
plot for [i=2:$columns - 1] "$table" using 1:i with lines lw 1.5 title titles[i - 1], \
  "$table" using 1:$columns with lines lw 3 dt 2 lc rgb "black" title "total", \
  "-" using 1:2 with points pt 7 ps 1.2 lc rgb "red" title "stretch row at 1 MHz"
offset limit
1e6 -113
e
EOF
