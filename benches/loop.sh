#!/usr/bin/env bash
# The loop bench, in two runs at one corner and one N:
#   1. the settling run: the C++ model around the Verilated logic, with the DCO and TDC fitted
#      to short block runs at this corner, from the preset codes through a phase step to lock;
#   2. the transistor run: the whole IP in ngspice with the logic in d_cosim, from the fitted
#      lock codes, with the self-test gated for W = 8 and the same phase step.
#   benches/loop.sh [CORNER [NDIV]]     (under signoff: SIGNOFF_CORNER, SIGNOFF_NDIV, SIGNOFF_DIR)
#   benches/loop.sh --full [CORNER [NDIV]]   runs the whole settle on transistors instead
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
full=0
if [ "${1:-}" = "--full" ]; then full=1; shift; fi
corner=${SIGNOFF_CORNER:-${1:-tt}}
ndiv=${SIGNOFF_NDIV:-${2:-32}}
dir=${SIGNOFF_DIR:-$root/build/run/loop-$corner-$ndiv}
mkdir -p "$dir"
bin=$root/build/bin
[ -x "$bin/adpll_model" ] && [ -x "$bin/measure" ] || make -s -C "$root/model" >&2

figure() {
  local value
  value=$(sed -n "s/^$1 = \(.*\)$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "loop.sh: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

preset=$(awk -v c="$corner" -v n="$ndiv" '$1 == c && $2 == n { print $3, $4, $5, $6 }' \
  "$root/benches/loop_presets.txt")
[ -n "$preset" ] || { echo "loop.sh: no preset for $corner N = $ndiv" >&2; exit 1; }
read -r coarse fine_start i1_code align <<< "$preset"
vdd=$(awk -v c="$corner" '$1 == c { print $2 }' <<< "tt 1.8
ss 1.71
ff 1.89")
ref_hz=120e6
target_hz=$(awk -v n="$ndiv" -v r="$ref_hz" 'BEGIN { printf "%.6e", n * r }')

# fit: dco frequency at two fine codes either side of the preset, in the loop's bias and loads
fine_low=$((fine_start - 128))
fine_high=$((fine_start + 128))
for code in $fine_low $fine_high; do
  RUN_DIR=$dir/dco_$code "$root/benches/run.sh" benches/dco_fit_tb.sp "$corner" \
    coarse="$coarse" fine="$code" i1code="$i1_code" ndiv="$ndiv" > "$dir/dco_$code.txt"
done
f_low=$(awk '{ print $1 * 1e9 }' <<< "$(figure f_ghz "$dir/dco_$fine_low.txt")")
f_high=$(awk '{ print $1 * 1e9 }' <<< "$(figure f_ghz "$dir/dco_$fine_high.txt")")
read -r kdco f_mid fine_lock <<< "$(awk -v lo="$f_low" -v hi="$f_high" -v s="$fine_start" \
  -v t="$target_hz" 'BEGIN { k = (hi - lo) / 256; m = (hi + lo) / 2;
  printf "%.6e %.6e %d\n", k, m, s + (t - m) / k + 0.5 }')"
echo "fit_kdco_khz = $(awk -v k="$kdco" 'BEGIN { print k / 1e3 }')"
echo "fit_f_mid_mhz = $(awk -v f="$f_mid" 'BEGIN { print f / 1e6 }')"
echo "fit_fine_lock = $fine_lock"
if awk -v k="$kdco" 'BEGIN { exit !(k <= 0) }'; then
  echo "loop.sh: the fine code does not raise the frequency at $corner" >&2; exit 1
fi
if [ "$fine_lock" -lt 64 ] || [ "$fine_lock" -gt 960 ]; then
  echo "loop.sh: fine lock code $fine_lock outside the preset band at $corner" >&2; exit 1
fi

# fit: tdc step and the delay at which it reads 16
for delay in 100 250; do
  RUN_DIR=$dir/tdc_$delay "$root/benches/run.sh" benches/tdc_tb.sp "$corner" \
    delay_ps="$delay" > "$dir/tdc_$delay.txt"
done
count_low=$(figure count "$dir/tdc_100.txt")
count_high=$(figure count "$dir/tdc_250.txt")
delay_low=$(figure pin_delay_ps "$dir/tdc_100.txt")
delay_high=$(figure pin_delay_ps "$dir/tdc_250.txt")
read -r tdc_step tdc_offset <<< "$(awk -v a="$count_low" -v b="$count_high" -v x="$delay_low" \
  -v y="$delay_high" 'BEGIN { if (b <= a) exit 1; s = (y - x) / (b - a);
  printf "%.4f %.4f\n", s, x + (16 - a) * s }')" || { echo "loop.sh: tdc count does not rise with delay" >&2; exit 1; }
echo "fit_tdc_step_ps = $tdc_step"
echo "fit_tdc_offset_ps = $tdc_offset"

# settling run: the model from the preset codes, a phase step in lock, then lock held
n32=$(( ndiv == 32 ? 1 : 0 ))
# the model's logic has its default presets, so the fitted codes are written under hold
control=$((n32 * 2))
start_writes="0:$((control + 1)) 2:$((coarse % 256)) 3:$((coarse / 256)) 4:$((fine_start % 256))"
start_writes="$start_writes 5:$((fine_start / 256)) 6:$i1_code 0:$control"
test_writes="7:8 0:$((control + 8))"
step_ps=$(awk -v s="$tdc_step" 'BEGIN { printf "%.3f", 10 * s }')
"$bin/adpll_model" "$root/model/typical.params" --trace "$dir/model_trace.txt" \
  --set dco_freq_hz="$f_mid" --set dco_fine_ref="$fine_start" --set dco_coarse_ref="$coarse" \
  --set dco_i1_ref="$i1_code" --set dco_kdco_hz="$kdco" --set tdc_step_ps="$tdc_step" \
  --set ref_step_ps="$step_ps" --set writes_at_start="$start_writes" \
  --set writes_after_lock="$test_writes" > "$dir/model.txt"
model_locked=$(figure locked "$dir/model.txt")
echo "model_locked = $model_locked"
echo "model_lock_us = $(figure lock_us "$dir/model.txt")"
echo "model_step_settle_us = $(figure step_settle_us "$dir/model.txt")"
echo "model_count_error = $(figure count_error "$dir/model.txt")"

# transistor run: logic compiled with the fitted codes
core=()
for file in "$root"/rtl/adpll_*.sv; do
  case $(basename "$file") in adpll_cosim*) ;; *) core+=("$file") ;; esac
done
tr=$dir/transistor
mkdir -p "$tr"
iverilog -g2012 -s adpll_cosim_ivl -o "$tr/adpll.vvp" \
  -Padpll_cosim_ivl.PRESET_COARSE="$coarse" -Padpll_cosim_ivl.PRESET_FINE="$fine_lock" \
  -Padpll_cosim_ivl.PRESET_I1="$i1_code" -Padpll_cosim_ivl.PRESET_N32="$n32" \
  -Padpll_cosim_ivl.PRESET_ALIGN="$align" -Padpll_cosim_ivl.PRESET_WAIT=1 \
  "$root/rtl/adpll_cosim_ivl.sv" "$root/rtl/adpll_cosim.sv" "${core[@]}" > "$tr/iverilog.log" 2>&1 \
  || { cat "$tr/iverilog.log" >&2; exit 1; }

# a bias wait of one period, the self-test written at period 3, the step at period 10
if [ "$full" = 1 ]; then periods=400; step_period=200; else periods=17; step_period=10; fi
test_period=3
period=8.3333e-9
awk -v n="$periods" -v t="$period" -v k="$step_period" -v s="$step_ps" -v v="$vdd" \
  -v w="$test_period" -v n32="$n32" 'BEGIN {
  edge = 200e-12
  # reference through 50 ohm, falling first so the first rising edge follows a low half
  line = "vref source 0 pwl(0 " v
  for (i = 0; i <= n; i++) {
    shift = (i >= k) ? s * 1e-12 : 0
    rise = i * t + 1e-9 + shift
    fall = rise + t / 2
    if (i == 0) line = line sprintf(" %.6e %s %.6e 0", 0.5e-9, v, 0.5e-9 + edge)
    line = line sprintf(" %.6e 0 %.6e %s %.6e %s %.6e 0", rise, rise + edge, v, fall, v, fall + edge)
  }
  print line ")"
  print "rsource source ref 50"
  print "cwpad ref 0 0.5p $ wire estimate"
  # reset released before the second falling edge
  printf "vrst rst_n 0 pwl(0 0 %.6e 0 %.6e %s)\n", 0.6 * t, 0.6 * t + 100e-12, v
  # self-test start: control = n32 and self-test, written at one falling edge
  data = n32 * 2 + 8
  start = w * t + 1e-9 + 0.1e-9
  stop = start + t
  printf "vwe we 0 pwl(0 0 %.6e 0 %.6e %s %.6e %s %.6e 0)\n", start, start + 50e-12, v, stop, v, stop + 50e-12
  for (b = 0; b < 4; b++) printf "vaddr%d addr%d 0 0\n", b, b
  for (b = 0; b < 8; b++) {
    level = (int(data / 2 ^ b) % 2) ? v : 0
    printf "vwdata%d wdata%d 0 %s\n", b, b, level
  }
}' > "$tr/stimulus.spice"

RUN_DIR=$tr "$root/benches/run.sh" benches/loop_tb.sp "$corner" periods="$periods" > "$tr/figures.txt"

# step time per transistor time point
steps=$(sed -n 's/^Transient timepoints *= *\([0-9]*\).*/\1/p' "$tr/run.log" | tail -n 1)
seconds=$(sed -n 's/^Transient analysis time *= *\([0-9.]*\).*/\1/p' "$tr/run.log" | tail -n 1)
[ -n "$steps" ] && [ -n "$seconds" ] || { echo "loop.sh: no run statistics in $tr/run.log" >&2; exit 1; }
echo "transistor_timepoints = $steps"
echo "transistor_cpu_s = $seconds"
echo "step_time_ms = $(awk -v s="$seconds" -v n="$steps" 'BEGIN { printf "%.3f", 1e3 * s / n }')"

# phase of each feedback edge and the correction after the step
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
"$bin/measure" phase --file "$tr/edges.wrdata" --ref 0 --fb 1 --level "$half" \
  --out "$tr/phase.txt" > "$tr/phase_figures.txt"
step_time=$(awk -v t="$period" -v k="$step_period" 'BEGIN { printf "%.6e", k * t + 1e-9 - t / 2 }')
"$bin/measure" correction --phase "$tr/phase.txt" --step-time "$step_time" --before 2 --after 6 \
  > "$tr/correction.txt"
correction_ok=$(figure correction_ok "$tr/correction.txt")
echo "transistor_step_jump_ps = $(figure step_jump_ps "$tr/correction.txt")"
echo "transistor_step_recovery_ps = $(figure step_recovery_ps "$tr/correction.txt")"
echo "transistor_correction_ok = $correction_ok"

# self-test count: the counter outputs one reference period after the gate closes
"$bin/measure" crossings --file "$tr/count.wrdata" --vector 12 --level "$half" --edge falling \
  > "$tr/gate.txt"
gate_end=$(figure first_crossing_s "$tr/gate.txt")
read_at=$(awk -v g="$gate_end" 'BEGIN { printf "%.6e", g + 3e-9 }')
low=$(awk -v v="$vdd" 'BEGIN { print 0.2 * v }')
high=$(awk -v v="$vdd" 'BEGIN { print 0.8 * v }')
"$bin/measure" word --file "$tr/count.wrdata" --bits 0,1,2,3,4,5,6,7,8,9,10,11 --at "$read_at" \
  --low "$low" --high "$high" > "$tr/word.txt"
count=$(figure word "$tr/word.txt")
"$bin/measure" count --count "$count" --window 8 --ndiv "$ndiv" > "$tr/count_error.txt"
count_error=$(figure count_error "$tr/count_error.txt")
echo "transistor_count = $count"
echo "count_error = $count_error"

# supply power over the second half of the run
"$bin/measure" power --file "$tr/supply.wrdata" --voltage 0 --current 1 \
  --from "$(awk -v t="$period" -v n="$periods" 'BEGIN { print t * n / 2 }')" \
  --to "$(awk -v t="$period" -v n="$periods" 'BEGIN { print t * n - 1e-9 }')" > "$tr/power.txt"
echo "power_mw = $(figure power_mw "$tr/power.txt")"

locked=0
if [ "$model_locked" = 1 ] && [ "$correction_ok" = 1 ] && [ "$count_error" -le 1 ]; then locked=1; fi
echo "locked = $locked"
