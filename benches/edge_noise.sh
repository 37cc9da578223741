#!/usr/bin/env bash
# Edge noise of the reference buffer, the TDC's first stages and the divider's retime, from .noise
# at each stage's trip point against its slew in a transient of the real paths.
#   benches/edge_noise.sh [CORNER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-${SIGNOFF_CORNER:-tt}}
dir=${RUN_DIR:-$root/build/run/edge_noise-$corner}
mkdir -p "$dir"
start=$(date +%s)

fail() { echo "edge_noise.sh: $*" >&2; exit 1; }

# Stages in path order: the copy of the noise deck that holds the stage, the node held at the
# stage's input in that copy, the stage's output (the same name in both decks), the direction of
# the output on the edge that reaches the tdc, the stage whose trip point the output is timed
# at, and the stage next down the path, whose crossing picks this stage's edge. The tdc lines'
# second stages time s1 and t1 at the trip of the next line stage, which is start_m's or
# stop_m's own. The transmission gate that clkb opens has no static trip point, so clkb is
# timed at half the supply.
stages="mid      6  in                 xbuf.mid        fall dith    dith    ref_buf
dith     7  xc.xbuf.mid        xbuf.dith       rise late    late    ref_buf
late     8  xc.xbuf.dith       xbuf.late       fall refb    refb    ref_buf
refb     1  xc.xbuf.late       refb            rise start_b start_b ref_buf
start_b  2  xc.refb            xtdc.start_b    fall s0      s0      tdc_start
s0       3  xc.xtdc.start_b    xtdc.s0         rise start_m start_m tdc_start
start_m  4  xc.xtdc.s0         xtdc.xstart0.m  fall s1      s1      tdc_start
s1       5  xc.xtdc.xstart0.m  xtdc.s1         rise start_m -       tdc_start
c1       6  ck                 xretime.c1      rise c2      c2      retime
c2       7  xc.xretime.c1      xretime.c2      fall c3      c3      retime
c3       8  xc.xretime.c2      xretime.c3      rise c4      c4      retime
c4       9  xc.xretime.c3      xretime.c4      fall c5      c5      retime
c5       10 xc.xretime.c4      xretime.c5      rise c6      c6      retime
c6       11 xc.xretime.c5      xretime.c6      fall c7      c7      retime
c7       12 xc.xretime.c6      xretime.c7      rise c8      c8      retime
c8       13 xc.xretime.c7      xretime.c8      fall clk     clk     retime
clk      14 xc.xretime.c8      xretime.clk     rise clkb    rs1     retime
clkb     15 xc.xretime.clk     xretime.clkb    fall -       rs1     retime
rs1      16 -                  xretime.s1      rise rs2     rs2     retime
rs2      17 xc.xretime.s1      xretime.s2      fall fb      fb      retime
fb       1  xc.xretime.s2      fb              rise stop_b  stop_b  retime
stop_b   2  xc.fb              xtdc.stop_b     fall t0      t0      tdc_stop
t0       3  xc.xtdc.stop_b     xtdc.t0         rise stop_m  stop_m  tdc_stop
stop_m   4  xc.xtdc.t0         xtdc.xstop0.m   fall t1      t1      tdc_stop
t1       5  xc.xtdc.xstop0.m   xtdc.t1         rise stop_m  -       tdc_stop"
echo "$stages" > "$dir/stages.txt"
copies=$(awk '{ print $2 }' <<< "$stages" | sort -n -u)

# one ngspice run in a folder of its own
run() {
  local deck=$1 folder=$2; shift 2
  mkdir -p "$folder"
  RUN_DIR=$folder "$root/benches/run.sh" "$deck" "$corner" "$@" > "$folder/figures.txt" 2> "$folder/errors.txt" ||
    { cat "$folder/errors.txt" >&2; fail "$deck failed in $folder"; }
}

# The slave's transmission gate is held open at rails in its copy (16), not at a trip point.
write_copy() {
  local copy=$1
  {
    if [ "$copy" != 6 ]; then echo "vin in 0 0"; echo "vck ck 0 {vdd}"; fi
    if [ "$copy" = 16 ]; then
      echo "vlevel_rs1 xc.xretime.clk 0 {vdd} ac 1"
      echo "vclkb_rs1 xc.xretime.clkb 0 0"
      echo "vm1_rs1 xc.xretime.m1 0 0"
      echo "eout_rs1 o_rs1 0 xc.xretime.s1 0 1"
      echo "iprobe_rs1 0 xc.xretime.s1 dc 0 ac 1"
    fi
    awk -v copy="$copy" '$2 == copy && $3 != "-" {
      printf "vlevel_%s level_%s 0 0.9 ac 1\n", $1, $1
      printf "xhold_%s %s o_%s level_%s sel hold\n", $1, $3, $1, $1
      printf "eout_%s o_%s 0 xc.%s 0 1\n", $1, $1, $4
      printf "iprobe_%s 0 xc.%s dc 0 ac 1\n", $1, $4
    }' <<< "$stages"
  } > "$dir/noise/$copy/copy.spice"
}

# trip points, each stage with its output tied to its input
for copy in $copies; do
  mkdir -p "$dir/noise/$copy"
  write_copy "$copy"
  awk -v copy="$copy" '$2 == copy && $3 != "-" { list = list " " $1 } END { print "set biased = (" list " )" }' \
    <<< "$stages" > "$dir/noise/$copy/stages.spice"
  run benches/edge_noise_tb.sp "$dir/noise/$copy" measure=0
  cat "$dir/noise/$copy/figures.txt"
done > "$dir/trips.txt"

# slews and open times from the transient
run benches/edge_slew_tb.sp "$dir/slew"
supply=$(sed -n 's/^\.param vdd=//p' "$dir/slew/header.spice")
temperature=$(sed -n 's/^\.temp //p' "$dir/slew/header.spice")
[ -n "$supply" ] && [ -n "$temperature" ] || fail "no supply or temperature in the header"

# Each output's edge is its crossing of the receiving stage's trip point in its own direction,
# nearest to the crossing of the stage next down the path. s1 and t1 take their first rising
# edge after the reference edge and after the first feedback edge. The open time runs from the
# output's departure (10% of the supply from its rail) to the trip crossing. Noise accumulates on
# the node over that time, and white current integrated over a time T gives the same variance
# as its density integrated above 1/(2 pi^2 T), which is the low end of the band.
awk -v supply="$supply" -v ref_rise=1.3e-9 -v stop_after=1.0e-9 '
  function fail(message) { print "edge_noise.sh: " message > "/dev/stderr"; failed = 1; exit 1 }
  function crossing(c, level, rising, k) { return rising ? (v[c, k] < level && v[c, k + 1] >= level) : (v[c, k] > level && v[c, k + 1] <= level) }
  function at(c, level, k) { return t[k] + (level - v[c, k]) * (t[k + 1] - t[k]) / (v[c, k + 1] - v[c, k]) }
  FILENAME == ARGV[1] { sub(/^trip_/, "", $1); trip[$1] = $3; next }
  FILENAME == ARGV[2] { name[++count] = $1; output[$1] = $4; direction[$1] = $5; receiver[$1] = $6; anchor[$1] = $7; next }
  FNR == 1 { for (c = 2; c <= NF; c++) column[$c] = c; next }
  { t[n] = $1; for (c = 2; c <= NF; c++) v[c, n] = $c; n++ }
  END {
    if (failed) exit 1
    if (n < 100) fail("the transient wrote " n " points")
    for (i = count; i >= 1; i--) {
      s = name[i]
      c = column["v(" output[s] ")"]
      if (c == "") fail("no waveform of " output[s])
      if (receiver[s] == "-") level = supply / 2
      else if (receiver[s] in trip) level = trip[receiver[s]]
      else fail("no trip point for " s)
      rising = (direction[s] == "rise")
      best = -1
      for (k = 0; k + 1 < n; k++) {
        if (!crossing(c, level, rising, k)) continue
        when = at(c, level, k)
        if (anchor[s] == "-") {
          if (when > ((s == "s1") ? ref_rise : stop_after)) { best = k; break }
          continue
        }
        distance = (when > edge[anchor[s]]) ? when - edge[anchor[s]] : edge[anchor[s]] - when
        if (best < 0 || distance < nearest) { best = k; nearest = distance }
      }
      if (best < 0) fail("no edge of " s)
      if (anchor[s] != "-" && nearest > 200e-12) fail(sprintf("the edge of %s is %.0f ps from that of %s", s, nearest * 1e12, anchor[s]))
      edge[s] = at(c, level, best)
      slew = (v[c, best + 1] - v[c, best]) / (t[best + 1] - t[best])
      if (slew < 0) slew = -slew
      departure = rising ? 0.1 * supply : 0.9 * supply
      for (k = best; k >= 0 && !crossing(c, departure, rising, k); k--) ;
      if (k < 0) fail("no departure of " s " from its rail")
      open = edge[s] - at(c, departure, k)
      if (!(slew > 0) || !(open > 0)) fail("no slew or open time for " s)
      printf "%s %.6f %.6e %.6e %.6e %.6e\n", s, level, edge[s], slew, open, 1 / (2 * 3.14159265358979 ^ 2 * open)
    }
  }' "$dir/trips.txt" "$dir/stages.txt" "$dir/slew/edges.wrdata" | sort > "$dir/slews.txt" ||
  fail "no slews from the transient"
[ "$(wc -l < "$dir/slews.txt")" = "$(wc -l < "$dir/stages.txt")" ] || fail "slews for only some stages"

# noise at the trip points over each stage's band, and over the whole band for comparison
for copy in $copies; do
  {
    awk -v copy="$copy" '$2 == copy && $3 != "-" { list = list " " $1 } END { print "set biased = (" list " )" }' <<< "$stages"
    awk -v copy="$copy" '$2 == copy { list = list " " $1 } END { print "set stages = (" list " )" }' <<< "$stages"
    echo "setplot const"
    awk -v copy="$copy" 'NR == FNR { band[$1] = $6; next } $2 == copy { printf "let band_%s = %s\n", $1, band[$1] }' \
      "$dir/slews.txt" - <<< "$stages"
  } > "$dir/noise/$copy/stages.spice"
  run benches/edge_noise_tb.sp "$dir/noise/$copy" measure=1
  cat "$dir/noise/$copy/figures.txt"
done > "$dir/noise.txt"

# Each stage's own output noise against its own slew, the stages of a path added in power. The
# input of each stage is held, so no stage carries the noise of the one before it; the next
# trip point retimes the edge, and the earlier stage's noise is already counted as time.
awk -v temperature="$temperature" -v table="$dir/edge_stages.txt" '
  function fail(message) { print "edge_noise.sh: " message > "/dev/stderr"; failed = 1; exit 1 }
  function number(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ }
  FILENAME == ARGV[1] { path[$1] = $8; order[++count] = $1; next }
  FILENAME == ARGV[2] { level[$1] = $2; slew[$1] = $4; open[$1] = $5; band[$1] = $6; next }
  $2 == "=" { split($1, part, "_"); key = $1; value[key] = $3 }
  END {
    if (failed) exit 1
    kt = 1.380649e-23 * (temperature + 273.15)
    printf "# stage path trip_v slew_mv_per_ps open_ps band_ghz cap_ff ktc_mv edge_mv held_mv tail_pct edge_ps held_ps\n" > table
    for (i = 1; i <= count; i++) {
      s = order[i]
      edge = value["edge_v_" s]; held = value["held_v_" s]; tail = value["tail_v2_" s]; cap = value["cap_" s]
      if (!number(edge) || !number(held) || !number(tail) || !number(cap)) fail("no noise figures for " s)
      if (!(edge > 0) || !(held >= edge) || !(cap > 0)) fail("noise figures of " s " out of order")
      time_ps = edge / slew[s] * 1e12
      power[path[s]] += time_ps ^ 2
      held_power[path[s]] += (held / slew[s] * 1e12) ^ 2
      printf "%s %s %.4f %.2f %.1f %.2f %.2f %.3f %.3f %.3f %.1f %.4f %.4f\n", s, path[s], level[s], slew[s] * 1e-9, open[s] * 1e12,
        band[s] * 1e-9, cap * 1e15, sqrt(kt / cap) * 1e3, edge * 1e3, held * 1e3, 100 * tail / edge ^ 2, time_ps, held / slew[s] * 1e12 > table
    }
    split("ref_buf tdc_start tdc_stop retime", paths, " ")
    for (p = 1; p <= 4; p++) if (!(power[paths[p]] > 0)) fail("no stages in path " paths[p])
    printf "edge_ref_buf_ps = %.4f\n", sqrt(power["ref_buf"])
    printf "edge_tdc_start_ps = %.4f\n", sqrt(power["tdc_start"])
    printf "edge_tdc_stop_ps = %.4f\n", sqrt(power["tdc_stop"])
    printf "edge_retime_ps = %.4f\n", sqrt(power["retime"])
    printf "tdc_noise_ps = %.4f\n", sqrt(power["ref_buf"] + power["tdc_start"])
    printf "div_noise_ps = %.4f\n", sqrt(power["retime"] + power["tdc_stop"])
    printf "held_tdc_noise_ps = %.4f\n", sqrt(held_power["ref_buf"] + held_power["tdc_start"])
    printf "held_div_noise_ps = %.4f\n", sqrt(held_power["retime"] + held_power["tdc_stop"])
  }' "$dir/stages.txt" "$dir/slews.txt" "$dir/noise.txt" > "$dir/edge_figures.txt" ||
  fail "no edge noise"
cat "$dir/edge_figures.txt"

calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }
read -r -a stat < /proc/$$/stat
echo "cpu_s = $(calc "(${stat[13]} + ${stat[14]} + ${stat[15]} + ${stat[16]}) / $(getconf CLK_TCK)")"
echo "wall_s = $(( $(date +%s) - start ))"
