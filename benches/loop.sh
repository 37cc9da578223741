#!/usr/bin/env bash
# benches/loop.sh [--full] [CORNER [NDIV]]     (under signoff: SIGNOFF_CORNER, SIGNOFF_NDIV, SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
full=0
if [ "${1:-}" = "--full" ]; then full=1; shift; fi
corner=${SIGNOFF_CORNER:-${1:-tt}}
ndiv=${SIGNOFF_NDIV:-${2:-32}}
dir=${SIGNOFF_DIR:-$root/build/run/loop-$corner-$ndiv}
mkdir -p "$dir"
bin=$root/build/bin
[ -x "$bin/adpll_model" ] && [ -x "$bin/adpll_model_locked" ] && [ -x "$bin/measure" ] \
  || make -s -C "$root/model" >&2

figure() {
  local value
  value=$(sed -n "s/^$1 = \(.*\)$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "loop.sh: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

calc() {
  awk "BEGIN { $1 }" < /dev/null
}

# cpu seconds of every child so far, from the times builtin of this shell
cpu_now() {
  times > "$dir/times.txt"
  cpu=$(awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m");
    printf "%.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$dir/times.txt")
}

vdd=$(awk -v c="$corner" '$1 == c { print $2 }' <<< "tt 1.8
ss 1.71
ff 1.89")
half=$(calc "print $vdd / 2")
n32=$(( ndiv == 32 ? 1 : 0 ))
period=8.333333e-9

# band-tracking window, as the logic has it
read -r track_low track_high <<< "$(sed -n "s/.*TRACK_\(LOW\|HIGH\) *= *[0-9]*'d\([0-9]*\);.*/\2/p" \
  "$root/rtl/adpll_sequencer.sv" | tr '\n' ' ')"
[ -n "$track_high" ] || { echo "loop.sh: no band-tracking window in rtl/adpll_sequencer.sv" >&2; exit 1; }
target_hz=$(calc "printf \"%.6e\", $ndiv * 120e6")
dco_period=$(calc "printf \"%.6e\", 1 / $target_hz")

# reference timing: rising edges 1 ns into each period, div_rst released after falling edge 2
first_rise=1e-9
release_edge=$(calc "printf \"%.6e\", $first_rise + 2.5 * $period")
# source edge to div_rst at the divider: 50 ohm, ref_buf, the logic bridges (254 ps at tt)
release_delay=254e-12
release_guess=$(calc "printf \"%.6e\", $release_edge + $release_delay")
first_period=3
test_period=4
window=8
if [ "$full" = 1 ]; then step_period=200; after=190; else step_period=7; after=10; fi
before=$((step_period - first_period))
last_period=$((step_period + after - 1))

cpu_now
cpu_start=$cpu
wall_start=$(date +%s)

# band, I1 and starting fine code: those that the calibration ends on, from the model bench's pass
# at this corner (its law runs and TDC sweep, and the calibration in the model fitted to them),
# which the model bench and both loop runs at a corner share within one sign-off run
BENCH_DIR=$dir SIGNOFF_DIR=$dir/model LOOP_NDIV=$ndiv bash "$root/benches/model.sh" "$corner" > "$dir/model_bench.txt" \
  || { tail -n 20 "$dir/model_bench.txt" >&2; echo "loop.sh: the model bench's calibration failed" >&2; exit 1; }
[ "$(figure "calibration_${ndiv}_locked" "$dir/model_bench.txt")" = 1 ] \
  || { echo "loop.sh: the calibration in the model did not lock at $corner N = $ndiv" >&2; exit 1; }
coarse=$(figure "final_coarse_$ndiv" "$dir/model_bench.txt")
i1_code=$(figure "trimmed_i1_$ndiv" "$dir/model_bench.txt")
model_fine=$(figure "final_fine_$ndiv" "$dir/model_bench.txt")
coarse_step_mhz=$(figure fit_coarse_step_mhz "$dir/model_bench.txt")
echo "model_coarse = $coarse"
echo "model_i1 = $i1_code"
echo "model_fine = $model_fine"
echo "pass_dir = $(figure pass_dir "$dir/model_bench.txt")"
echo "pass_run_here = $(figure pass_run_here "$dir/model_bench.txt")"
# fits stay 32 codes inside the bank
fine_start=$(( model_fine < 32 ? 32 : model_fine > 223 ? 223 : model_fine ))

# tdc step and the delay that reads 16, from the same pass's sweep of seven stop delays
tdc_figures=$dir/model_bench.txt
tdc_step=$(figure tdc_step_ps "$tdc_figures")
setpoint_ps=$(figure tdc_offset_ps "$tdc_figures")
echo "fit_tdc_step_ps = $tdc_step"
echo "fit_setpoint_ps = $setpoint_ps"
step_ps=$(calc "printf \"%.3f\", 10 * $tdc_step")
cpu_now
cpu_blocks=$(calc "print $cpu - $cpu_start")

# fits: dco at two fine codes with the divider released as in the loop, side by side
fine_low=$((fine_start - 32))
fine_high=$((fine_start + 32))
fit_stop=$(calc "printf \"%.6e\", $release_guess + 5e-9")
fits=()
for code in $fine_low $fine_high; do
  RUN_DIR=$dir/dco_$code "$root/benches/run.sh" benches/dco_fit_tb.sp "$corner" \
    coarse="$coarse" fine="$code" i1code="$i1_code" ndiv="$ndiv" release="$release_guess" \
    stop="$fit_stop" > /dev/null &
  fits+=("$!")
done
for pid in "${fits[@]}"; do
  wait "$pid" || { echo "loop.sh: a fit run failed at $corner" >&2; exit 1; }
done
fit_from=$(calc "printf \"%.6e\", $release_guess + 1e-9")
for code in $fine_low $fine_high; do
  "$bin/measure" frequency --file "$dir/dco_$code/tank.wrdata" --vector 0 --level 0 \
    --from "$fit_from" --to "$fit_stop" > "$dir/dco_$code.txt"
done
f_low=$(calc "print $(figure freq_mhz "$dir/dco_$fine_low.txt") * 1e6")
f_high=$(calc "print $(figure freq_mhz "$dir/dco_$fine_high.txt") * 1e6")
read -r kdco fine_fit <<< "$(calc "k = ($f_high - $f_low) / 64; m = ($f_high + $f_low) / 2;
  printf \"%.6e %d\n\", k, $fine_start + ($target_hz - m) / k + 0.5")"
echo "fit_kdco_khz = $(calc "print $kdco / 1e3")"
echo "fit_fine_lock = $fine_fit"
if calc "exit !($kdco <= 0)"; then
  echo "loop.sh: the fine code does not raise the frequency at $corner" >&2; exit 1
fi
if [ "$fine_fit" -lt 16 ] || [ "$fine_fit" -gt 239 ]; then
  echo "loop.sh: fine lock code $fine_fit outside the calibrated band at $corner" >&2; exit 1
fi

# release at the crest of the tank swing, a quarter cycle from either zero crossing, since the
# first divider cell's latches take both; the tank before the release is interpolated to the fit code
for code in $fine_low $fine_high; do
  "$bin/measure" crossings --file "$dir/dco_$code/tank.wrdata" --vector 0 --level 0 \
    --from "$(calc "print $release_guess - 2e-9")" --to "$release_guess" \
    --out "$dir/dco_$code.edges" > /dev/null
done
crest_shift() {
  # last rising zero crossing before the release, the cycle, and the shift onto the crest
  calc "t = $1; p = $2; r = $3; x = (r - t) / p - 0.25; x -= int(x); if (x < 0) x += 1;
    if (x > 0.5) x -= 1; printf \"%.6e\", -x * p"
}
read -r edge_low <<< "$(tail -n 1 "$dir/dco_$fine_low.edges")"
read -r edge_high <<< "$(tail -n 1 "$dir/dco_$fine_high.edges")"
edge_fit=$(calc "d = $edge_high - $edge_low; if (d > $dco_period / 2) d -= $dco_period;
  if (d < -$dco_period / 2) d += $dco_period; printf \"%.6e\", $edge_low + d * ($fine_fit - $fine_low) / 64")
shift_held=$(crest_shift "$edge_fit" "$dco_period" "$release_guess")

# logic builds: the held run keeps the fine code, the transistor run closes the loop
core=()
for file in "$root"/rtl/adpll_*.sv; do
  case $(basename "$file") in adpll_cosim*) ;; *) core+=("$file") ;; esac
done
build_logic() {
  local out=$1 fine=$2 gains=$3
  mkdir -p "$out"
  iverilog -g2012 -s adpll_cosim_ivl -o "$out/adpll.vvp" \
    -Padpll_cosim_ivl.PRESET_COARSE="$coarse" -Padpll_cosim_ivl.PRESET_FINE="$fine" \
    -Padpll_cosim_ivl.PRESET_I1="$i1_code" -Padpll_cosim_ivl.PRESET_N32="$n32" \
    -Padpll_cosim_ivl.PRESET_WAIT=1 -Padpll_cosim_ivl.PRESET_LOCKED=1 $gains \
    "$root/rtl/adpll_cosim_ivl.sv" "$root/rtl/adpll_cosim.sv" "${core[@]}" > "$out/iverilog.log" 2>&1 \
    || { cat "$out/iverilog.log" >&2; exit 1; }
}

# reference: shifted before the release onto the crest, placed after it on the setpoint,
# with the step and the self-test write
stimulus() {
  local shift_before=$1 shift_after=$2 last=$3 step=$4 test=$5
  awk -v t="$period" -v r0="$first_rise" -v a="$shift_before" -v b="$shift_after" -v n="$last" \
    -v k="$step_period" -v s="$step" -v v="$vdd" -v w="$test" -v n32="$n32" -v f="$first_period" 'BEGIN {
    edge = 200e-12
    line = "vref source 0 pwl(0 " v sprintf(" %.6e %s %.6e 0", 0.5e-9, v, 0.5e-9 + edge)
    for (i = 0; i <= n; i++) {
      rise[i] = r0 + i * t + a + (i >= f ? b : 0) + (i >= k ? s * 1e-12 : 0)
      fall = rise[i] + t / 2
      line = line sprintf(" %.6e 0 %.6e %s %.6e %s %.6e 0", rise[i], rise[i] + edge, v, fall, v, fall + edge)
    }
    print line ")"
    print "rsource source ref 50"
    print "cwpad ref 0 0.5p $ wire estimate"
    printf "vrst rst_n 0 pwl(0 0 %.6e 0 %.6e %s)\n", 0.6 * t, 0.6 * t + 100e-12, v
    for (j = 0; j < 4; j++) printf "vaddr%d addr%d 0 0\n", j, j
    data = w >= 0 ? n32 * 2 + 8 : 0
    if (w >= 0) {
      start = rise[w] + 0.1e-9
      stop = rise[w + 1] + 0.1e-9
      printf "vwe we 0 pwl(0 0 %.6e 0 %.6e %s %.6e %s %.6e 0)\n", start, start + 50e-12, v, stop, v, stop + 50e-12
    } else {
      print "vwe we 0 0"
    }
    for (j = 0; j < 8; j++) printf "vwdata%d wdata%d 0 %s\n", j, j, (int(data / 2 ^ j) % 2) ? v : 0
  }'
}

cpu_now
cpu_fits=$(calc "print $cpu - $cpu_start - $cpu_blocks")

# held run: the loop's own netlist with the fine code held, to just past the first feedback edge;
# as a probe, to 1.3 ns after the reference's falling edge 2, past the latest release it accepts
held_run() {
  held=$1
  local probe=${2:-0}
  build_logic "$held" "$fine_fit" "-Padpll_cosim_ivl.PRESET_KP=0 -Padpll_cosim_ivl.PRESET_KI=0"
  held_stop=$(calc "printf \"%.6e\", $release_guess + $shift_held + $period + 1e-9")
  [ "$probe" = 0 ] || held_stop=$(calc "printf \"%.6e\", $release_edge + 1.3e-9")
  stimulus "$shift_held" 0 4 0 -1 > "$held/stimulus.spice"
  RUN_DIR=$held "$root/benches/run.sh" benches/loop_tb.sp "$corner" \
    periods="$(calc "print $held_stop / $period")" > /dev/null

  "$bin/measure" crossings --file "$held/fine.wrdata" --vector 19 --level "$half" \
    --edge falling > "$held/release.txt"
  release_held=$(figure first_crossing_s "$held/release.txt")
  if ! calc "exit !($release_held > $release_edge && $release_held < $release_edge + 1e-9)"; then
    echo "loop.sh: div_rst fell at $release_held s, not after reference falling edge 2" >&2; exit 1
  fi
  "$bin/measure" crossings --file "$held/tank.wrdata" --vector 0 --level 0 \
    --from "$(calc "print $release_held - 1e-9")" --to "$release_held" --out "$held/tank.edges" > /dev/null
  read -r edge_held <<< "$(tail -n 1 "$held/tank.edges")"
  held_phase=$(calc "x = ($release_held - $edge_held) / $dco_period; printf \"%.3f\", x - int(x)")
  [ "$probe" = 0 ] || return 0
  "$bin/measure" frequency --file "$held/tank.wrdata" --vector 0 --level 0 \
    --from "$(calc "print $release_held + 1e-9")" > "$held/frequency.txt"
  f_held=$(calc "print $(figure freq_mhz "$held/frequency.txt") * 1e6")
  "$bin/measure" crossings --file "$held/edges.wrdata" --vector 1 --level "$half" \
    --from "$release_held" --out "$held/fb.edges" > /dev/null
  read -r fb_held <<< "$(head -n 1 "$held/fb.edges")"
  "$bin/measure" crossings --file "$held/edges.wrdata" --vector 0 --level "$half" \
    --from "$release_held" --out "$held/refb.edges" > /dev/null
  read -r refb_held <<< "$(head -n 1 "$held/refb.edges")"
}

# the fit runs' tank phase can miss the loop deck's by a third of a cycle (0.11 to 0.31 cycle
# late in the CI runs of this bench, at every corner and N), and a release near a zero crossing
# can count one DCO cycle more or fewer than one on the crest, so a probe of the loop deck to
# just past the release reads the phase, and the held run releases at the corrected shift when
# the probe missed the crest by more than 0.1 cycle
held_run "$dir/held_probe" 1
echo "held_probe_release_phase = $held_phase"
if calc "d = $held_phase - 0.25; if (d < 0) d = -d; exit !(d > 0.1)"; then
  shift_held=$(calc "printf \"%.6e\", $shift_held + $(crest_shift "$edge_held" "$dco_period" "$release_held")")
fi
held_run "$dir/held"
# the reference buffer delays each rising edge by the dither code that the logic set at the
# falling edge before it, and the logic adds the code back in eighths of a step; the code of
# the first edge after the release is the same in both runs, which share the reference's edges
# up to it
dither_at() {
  "$bin/measure" word --file "$1" --bits 0,1,2 --at "$2" \
    --low "$(calc "print 0.2 * $vdd")" --high "$(calc "print 0.8 * $vdd")" | sed -n 's/^word = //p'
}
dither_first=$(dither_at "$held/dither.wrdata" "$(calc "printf \"%.6e\", $refb_held - 50e-12")")
[ -n "$dither_first" ] || { echo "loop.sh: no dither code at the first reference edge" >&2; exit 1; }
echo "held_dither_first = $dither_first"
cpu_now
cpu_held=$(calc "print $cpu - $cpu_start - $cpu_blocks - $cpu_fits")
echo "held_release_phase = $held_phase"
echo "held_freq_mhz = $(calc "printf \"%.4f\", $f_held / 1e6")"

lock_code() {
  calc "c = $fine_fit + ($target_hz - $f_held - $1) / $kdco; printf \"%d\", c + (c > 0 ? 0.5 : -0.5)"
}
band_shift=0
fine_lock=$(lock_code 0)
# band tracking stays on in lock and moves the coarse code by one when the code leaves its
# window, so a lock code outside it is run one band over, as the part itself would settle
band_moved=0
held_coarse=$coarse
coarse_step=$(calc "print $coarse_step_mhz * 1e6")
if [ "$fine_lock" -lt "$track_low" ] || [ "$fine_lock" -gt "$track_high" ]; then
  band_moved=$(( fine_lock > track_high ? 1 : -1 ))
  band_shift=$(calc "printf \"%.6e\", $band_moved * $coarse_step")
  coarse=$((coarse + band_moved))
  fine_lock=$(lock_code "$band_shift")
fi
echo "band_moved = $band_moved"
if [ "$fine_lock" -lt "$track_low" ] || [ "$fine_lock" -gt "$track_high" ]; then
  echo "loop.sh: lock code $fine_lock outside the band-tracking window at $corner" >&2; exit 1
fi
echo "fine_lock = $fine_lock"
echo "run_coarse = $coarse"
echo "run_i1 = $i1_code"
if [ "$fine_lock" -lt 0 ] || [ "$fine_lock" -gt 255 ]; then
  echo "loop.sh: lock code $fine_lock is off the fine bank at $corner" >&2; exit 1
fi

# placement: the release moves onto the crest by what the held run missed it by, and the
# reference after it goes 16 steps, less the logic's eighths of the dither code, ahead of the
# first feedback edge, corrected for the phase the new code gains by then
shift_main=$(calc "printf \"%.6e\", $shift_held + $(crest_shift "$edge_held" "$dco_period" "$release_held")")
refb_delay=$(calc "printf \"%.6e\", $refb_held - ($first_rise + $first_period * $period + $shift_held)")
fb_main=$(calc "printf \"%.6e\", $fb_held * (1 - ($kdco * ($fine_lock - $fine_fit) + $band_shift) / $f_held)")
shift_after=$(calc "x = $fb_main - ($setpoint_ps - $dither_first * $tdc_step / 8) * 1e-12 - $refb_delay - ($first_rise + $first_period * $period + $shift_main);
  x -= $period * int(x / $period); if (x < 0) x += $period; printf \"%.6e\", x")

# transistor run from lock through the phase step
tr=$dir/transistor
build_logic "$tr" "$fine_lock" ""
stimulus "$shift_main" "$shift_after" $((last_period + 1)) "$step_ps" "$test_period" > "$tr/stimulus.spice"
stop=$(calc "printf \"%.6e\", $first_rise + $last_period * $period + $shift_main + $shift_after + $step_ps * 1e-12 + 1.5e-9")
RUN_DIR=$tr "$root/benches/run.sh" benches/loop_tb.sp "$corner" \
  periods="$(calc "print $stop / $period")" > /dev/null

cpu_now
cpu_main=$(calc "print $cpu - $cpu_start - $cpu_blocks - $cpu_fits - $cpu_held")

"$bin/measure" crossings --file "$tr/fine.wrdata" --vector 19 --level "$half" \
  --edge falling > "$tr/release.txt"
release=$(figure first_crossing_s "$tr/release.txt")
"$bin/measure" crossings --file "$tr/tank.wrdata" --vector 0 --level 0 \
  --from "$(calc "print $release - 1e-9")" --to "$release" --out "$tr/tank.edges" > /dev/null
read -r edge_main <<< "$(tail -n 1 "$tr/tank.edges")"
echo "release_phase = $(calc "x = ($release - $edge_main) / $dco_period; printf \"%.3f\", x - int(x)")"

# the loop holds the feedback edge against the reference pin: the buffer's delay and its dither
# step are fitted from every edge of the run, buffer output less pin against the code, and the
# phase is read from the pin less the delay at code 0, which is the frame of the model's edges
"$bin/measure" crossings --file "$tr/edges.wrdata" --vector 2 --level "$half" --out "$tr/pin.edges" > /dev/null
"$bin/measure" crossings --file "$tr/edges.wrdata" --vector 0 --level "$half" --out "$tr/refb.edges" > /dev/null
: > "$tr/buffer.txt"
while read -r pin_edge; do
  refb_edge=$(awk -v p="$pin_edge" '$1 > p && $1 < p + 1e-9 { print $1; exit }' "$tr/refb.edges")
  [ -n "$refb_edge" ] || continue
  code=$(dither_at "$tr/dither.wrdata" "$pin_edge")
  [ -n "$code" ] || { echo "loop.sh: no dither code at $pin_edge s" >&2; exit 1; }
  echo "$pin_edge $code $(calc "printf \"%.4f\", ($refb_edge - $pin_edge) * 1e12")" >> "$tr/buffer.txt"
done < "$tr/pin.edges"
read -r buffer_delay dither_step dither_rms dither_codes <<< "$(awk '{ n++; x += $2; y += $3; xx += $2 * $2;
  xy += $2 * $3; seen[$2] = 1 } END { for (c in seen) k++; if (k < 3) exit 1; b = (n * xy - x * y) / (n * xx - x * x);
  a = (y - b * x) / n; while ((getline line < FILENAME) > 0) { split(line, f, " "); r = f[3] - a - b * f[2]; s += r * r }
  printf "%.4f %.4f %.4f %d\n", a, b, sqrt(s / n), k }' "$tr/buffer.txt")"
[ -n "$dither_codes" ] \
  || { echo "loop.sh: fewer than three dither codes in the run, so the buffer's delay is not fitted" >&2; exit 1; }
echo "ref_buffer_delay_ps = $buffer_delay"
echo "dither_step_ps = $dither_step"
echo "dither_step_tdc_steps = $(calc "printf \"%.4f\", $dither_step / $tdc_step")"
echo "dither_fit_rms_ps = $dither_rms"
"$bin/measure" phase --file "$tr/edges.wrdata" --ref 2 --fb 1 --level "$half" \
  --out "$tr/phase_pin.txt" > /dev/null
awk -v d="$buffer_delay" '{ printf "%s %.6f\n", $1, $2 - d }' "$tr/phase_pin.txt" > "$tr/phase.txt"
"$bin/measure" phase --file "$tr/edges.wrdata" --ref 0 --fb 1 --level "$half" \
  --out "$tr/phase_buffered.txt" > "$tr/phase_figures.txt"
read -r _ first_phase <<< "$(head -n 1 "$tr/phase.txt")"
first_edge_steps=$(calc "printf \"%.3f\", ($first_phase - $setpoint_ps) / $tdc_step")
echo "first_edge_steps = $first_edge_steps"

# lock flag at every reference edge after the release
lock_held=1
for ((i = first_period; i <= last_period; i++)); do
  at=$(calc "printf \"%.6e\", $first_rise + 1e-9 + $i * $period + $shift_main + $shift_after")
  word=$("$bin/measure" word --file "$tr/fine.wrdata" --bits 21 --at "$at" \
    --low "$(calc "print 0.2 * $vdd")" --high "$(calc "print 0.8 * $vdd")" | sed -n 's/^word = //p')
  [ "$word" = 1 ] || lock_held=0
done
echo "lock_held = $lock_held"

# model started in lock from the same codes, with its feedback edge moved onto the circuit's
n32_control=$((n32 * 2))
writes="0:$((n32_control + 1)) 2:$((coarse % 256)) 3:$((coarse / 256)) 4:$fine_lock 6:$i1_code"
writes="$writes 0:$n32_control"
# the bench fits the DCO at the calibrated coarse code alone, so the model holds the fine range
# constant over coarse codes (the tt slope of typical.params, taken 240 codes away from its
# reference at ff, would turn the range's sign); in these runs the model ends within two codes of it
law_args=(--set dco_range_coarse_slope=0)
model_args=("${law_args[@]}" --set dco_freq_hz="$f_held" --set dco_fine_ref="$fine_fit"
  --set dco_coarse_ref="$held_coarse" --set dco_coarse_step_hz="$coarse_step"
  --set dco_i1_ref="$i1_code" --set dco_kdco_hz="$kdco" --set dco_fine_range_hz="$(calc "printf \"%.9e\", 255 * $kdco")"
  --set tdc_step_ps="$tdc_step" --set tdc_offset_ps="$(calc "print $setpoint_ps - 16 * $tdc_step")"
  --set tdc_dither_step_ps="$dither_step"
  --set writes_at_start="$writes" --set writes_after_lock=none --set ref_step_ps=0
  --set run_periods=40 --set ref_step_period=39)
"$bin/adpll_model_locked" "$root/model/typical.params" "${model_args[@]}" \
  --trace "$dir/model_probe.txt" > "$dir/model_probe_figures.txt"
read -r model_first model_phase <<< "$(awk '!/^#/ { k++ } !/^#/ && $5 != "nan" { print k - 1, $5; exit }' \
  "$dir/model_probe.txt")"
[ -n "$model_first" ] || { echo "loop.sh: the model in lock gives no feedback edge" >&2; exit 1; }
release_cycles=$(awk '$1 == "div_release_cycles" { print $3 }' "$root/model/typical.params")
divider_delay=$(awk '$1 == "div_delay_ps" { print $3 }' "$root/model/typical.params")
read -r release_cycles divider_delay <<< "$(calc "d = ($first_phase - $model_phase) * 1e-12 / $dco_period;
  c = int(d); if (d < c) c -= 1; printf \"%d %.3f\n\", $release_cycles + c, $divider_delay + (d - c) * $dco_period * 1e12")"
model_step=$((model_first + before))
"$bin/adpll_model_locked" "$root/model/typical.params" "${model_args[@]}" \
  --set div_release_cycles="$release_cycles" --set div_delay_ps="$divider_delay" \
  --set ref_step_ps="$step_ps" --set ref_step_period="$model_step" \
  --set run_periods=$((model_step + after + 2)) --trace "$dir/model_lock_trace.txt" > "$dir/model_lock.txt"
awk '!/^#/ && $5 != "nan" { print $1, $5 }' "$dir/model_lock_trace.txt" > "$dir/model_phase.txt"

"$bin/measure" agreement --model "$dir/model_phase.txt" --circuit "$tr/phase.txt" \
  --model-step-time "$(calc "print ($model_step - 0.5) * $period")" \
  --circuit-step-time "$(calc "print $first_rise + ($step_period - 0.5) * $period + $shift_main + $shift_after")" \
  --step-ps "$step_ps" --tdc-step-ps "$tdc_step" --before "$before" --after "$after" > "$dir/agreement.txt"
drift=$(figure drift_steps "$dir/agreement.txt")
correction_ok=$(figure correction_ok "$dir/agreement.txt")
largest_jump=$(figure largest_jump_ps "$dir/agreement.txt")
echo "drift_steps = $drift"
echo "model_drift_steps = $(figure model_drift_steps "$dir/agreement.txt")"
echo "step_first_ps = $(figure step_first_ps "$dir/agreement.txt")"
echo "step_last_ps = $(figure step_last_ps "$dir/agreement.txt")"
echo "model_step_last_ps = $(figure model_step_last_ps "$dir/agreement.txt")"
echo "largest_jump_ps = $largest_jump"
echo "gap_pct = $(figure gap_pct "$dir/agreement.txt")"
echo "gain_error_pct = $(figure gain_error_pct "$dir/agreement.txt")"
echo "correction_ok = $correction_ok"
echo "model_error_pct = $(figure model_error_pct "$dir/agreement.txt")"

# settling run: the model from the calibrated codes through acquisition, the step and lock
"$bin/adpll_model" "$root/model/typical.params" "${law_args[@]}" \
  --set dco_freq_hz="$f_held" --set dco_fine_ref="$fine_fit" \
  --set dco_coarse_ref="$held_coarse" --set dco_coarse_step_hz="$coarse_step" \
  --set dco_i1_ref="$i1_code" --set dco_kdco_hz="$kdco" --set dco_fine_range_hz="$(calc "printf \"%.9e\", 255 * $kdco")" \
  --set tdc_step_ps="$tdc_step" --set tdc_dither_step_ps="$dither_step" \
  --set ref_step_ps="$step_ps" \
  --set writes_at_start="0:$((n32_control + 1)) 2:$((coarse % 256)) 3:$((coarse / 256)) 4:$fine_start 6:$i1_code 0:$n32_control" \
  --set writes_after_lock="7:$window 0:$((n32_control + 8))" > "$dir/model.txt"
model_locked=$(figure locked "$dir/model.txt")
echo "model_locked = $model_locked"
echo "model_lock_us = $(figure lock_us "$dir/model.txt")"
echo "model_count_error = $(figure count_error "$dir/model.txt")"

# self-test count: the counter outputs one reference period after the gate closes
"$bin/measure" crossings --file "$tr/count.wrdata" --vector 12 --level "$half" --edge falling \
  > "$tr/gate.txt"
read_at=$(calc "printf \"%.6e\", $(figure first_crossing_s "$tr/gate.txt") + 3e-9")
"$bin/measure" word --file "$tr/count.wrdata" --bits 0,1,2,3,4,5,6,7,8,9,10,11 --at "$read_at" \
  --low "$(calc "print 0.2 * $vdd")" --high "$(calc "print 0.8 * $vdd")" > "$tr/word.txt"
count=$(figure word "$tr/word.txt")
"$bin/measure" count --count "$count" --window "$window" --ndiv "$ndiv" > "$tr/count_error.txt"
echo "transistor_count = $count"
echo "count_error = $(figure count_error "$tr/count_error.txt")"

"$bin/measure" power --file "$tr/supply.wrdata" --voltage 0 --current 1 \
  --from "$(calc "print $stop / 2")" --to "$(calc "print $stop - 0.5e-9")" > "$tr/power.txt"
echo "power_mw = $(figure power_mw "$tr/power.txt")"

# cpu time of each part and of a transistor time point
points=$(sed -n 's/^Transient timepoints *= *\([0-9]*\).*/\1/p' "$tr/run.log" | tail -n 1)
cpu_now
echo "cpu_block_runs_s = $cpu_blocks"
echo "cpu_fits_s = $cpu_fits"
echo "cpu_held_s = $cpu_held"
echo "cpu_transistor_s = $cpu_main"
echo "transistor_timepoints = $points"
echo "cpu_model_and_measures_s = $(calc "print $cpu - $cpu_start - $cpu_blocks - $cpu_fits - $cpu_held - $cpu_main")"
echo "cpu_s = $(calc "print $cpu - $cpu_start")"
echo "wall_s = $(( $(date +%s) - wall_start ))"
echo "step_time_ms = $(calc "printf \"%.3f\", 1e3 * $cpu_main / $points")"

locked=0
if [ "$lock_held" = 1 ] && [ "$model_locked" = 1 ] && [ "$correction_ok" = 1 ] \
  && calc "d = $drift; if (d < 0) d = -d; exit !(d <= 0.1)" \
  && calc "d = $first_edge_steps; if (d < 0) d = -d; exit !(d <= 1)" \
  && calc "exit !($largest_jump < 0.5 * $dco_period * 1e12)"; then
  locked=1
fi
echo "locked = $locked"
