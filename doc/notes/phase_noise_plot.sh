#!/usr/bin/env bash
# Locked phase noise by source, from the table of `adpll_model --noise-parts ... --table TABLE`
# (the model's linear loop), as a PNG.
#   doc/notes/phase_noise_plot.sh TABLE OUTPUT.png [TITLE]
set -euo pipefail

table=$1
output=$2
title=${3:-Locked output by source, linear loop model}
[ -r "$table" ] || { echo "phase_noise_plot.sh: cannot read $table" >&2; exit 1; }
command -v gnuplot > /dev/null || { echo "phase_noise_plot.sh: gnuplot not found" >&2; exit 1; }

# the header the model writes, and every row a number or nan in each column
header="offset_hz free_dco_dbc dco_white_dbc dco_flicker_dbc reference_dbc tdc_dbc divider_dbc tdc_quantization_dbc fine_quantization_dbc total_dbc"
awk -v header="$header" '
  NR == 1 { if ($0 != header) { print "unexpected header: " $0; bad = 1 } next }
  {
    rows++
    if (NF != 10) { print "line " NR " has " NF " fields"; bad = 1 }
    for (i = 1; i <= NF; i++)
      if ($i != "nan" && $i !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) { print "line " NR ": " $i " is not a number"; bad = 1 }
  }
  END { if (rows < 2) { print "fewer than two rows"; bad = 1 } exit bad }' "$table" >&2 ||
  { echo "phase_noise_plot.sh: $table is not a noise table" >&2; exit 1; }

gnuplot <<EOF
set terminal pngcairo size 720,500 font "sans,10" noenhanced
set output "$output"
set title "$title"
set logscale x
set xtics ("10 kHz" 1e4, "100 kHz" 1e5, "1 MHz" 1e6, "10 MHz" 1e7, "60 MHz" 6e7)
set xrange [1e4:6e7]
set yrange [-170:0]
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key inside right top box opaque samplen 3
set datafile missing "nan"
set datafile columnheaders
array titles[7] = ["DCO white FM", "DCO flicker FM", "reference", "TDC start", "divider edge", "TDC quantization", "fine quantization"]
set linetype 11 lw 1.5 lc rgb "#009e73"
set linetype 12 lw 1.5 lc rgb "#56b4e9"
set linetype 13 lw 1.5 lc rgb "#e69f00"
set linetype 14 lw 1.5 lc rgb "#cc79a7"
set linetype 15 lw 1.5 lc rgb "#0072b2" dt 2
set linetype 16 lw 1.5 lc rgb "#d55e00"
set linetype 17 lw 1.5 lc rgb "#8c564b"
plot "$table" using 1:2 with lines lw 2 lc rgb "gray50" title "free-running DCO", \
  for [i=3:9] "$table" using 1:i with lines lt i + 8 title titles[i - 2], \
  "$table" using 1:10 with lines lw 3 dt 2 lc rgb "black" title "locked total", \
  "-" using 1:2 with points pt 7 ps 1.2 lc rgb "red" title "stretch row, -113 dBc/Hz at 1 MHz"
offset limit
1e6 -113
e
EOF
[ -s "$output" ] || { echo "phase_noise_plot.sh: gnuplot wrote no $output" >&2; exit 1; }
