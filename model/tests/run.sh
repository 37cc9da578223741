#!/usr/bin/env bash
set -uo pipefail

root=$1
build=$2
cases=$root/tests/cases
measure=$root/build/bin/measure
model=$build/stub/adpll_model
scratch=$build/tests/scratch
rm -rf "$scratch" && mkdir -p "$scratch"
cd "$scratch"

log=$scratch/results.txt
: > "$log"

record() {
  echo "$1 $2" | tee -a "$log"
}

# figure NAME from the output of a tool
figure() {
  sed -n "s/^$1 = //p" <<< "$2"
}

close_to() {
  if [ "$2" = nan ]; then [ "$1" = nan ]; return; fi
  [[ $1 =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || return 1
  awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= tol) }'
}

expect_ok() {
  local name=$1; shift
  if output=$("$@" 2> "$scratch/stderr"); then record pass "$name"; else record fail "$name"; fi
}

expect_failure() {
  local name=$1; shift
  if "$@" > /dev/null 2>&1; then record fail "$name"; else record pass "$name"; fi
}

expect_figure() {
  local name=$1 key=$2 target=$3 tolerance=$4
  local value
  value=$(figure "$key" "$output")
  if close_to "$value" "$target" "$tolerance"; then record pass "$name"; else record fail "$name ($key = $value)"; fi
}

# unit tests
"$build/tests/test_measure" "$cases" | tee -a "$log"
"$build/tests/test_parts" | tee -a "$log"
"$build/tests/test_fit" | tee -a "$log"
"$build/tests/test_noise" | tee -a "$log"
[ "${PIPESTATUS[0]}" -eq 0 ] || record fail "noise transfer tests end cleanly"

# measure tool
tone=$cases/tone.wrdata
expect_ok "measure frequency runs" "$measure" frequency --file "$tone" --vector 'v(a)' --level 0
expect_figure "measure frequency of the 1 MHz tone" freq_mhz 1 1e-4
expect_figure "measure period of the 1 MHz tone" period_ps 1e6 100
expect_ok "measure falling crossings run" "$measure" crossings --file "$tone" --vector 0 --level 0 --edge falling
expect_figure "tone falls first at 0.5 us" first_crossing_s 5e-7 1e-10
expect_ok "measure phase runs" "$measure" phase --file "$tone" --ref 'v(a)' --fb 'v(b)' --level 0 --out phase.txt
expect_figure "delayed tone reads +100 ns" phase_error_last_ps 1e5 100
expect_ok "measure phase with swapped inputs runs" "$measure" phase --file "$tone" --ref 'v(b)' --fb 'v(a)' --level 0
expect_figure "swapped inputs read -100 ns" phase_error_last_ps -1e5 100
expect_ok "measure power runs" "$measure" power --file "$tone" --voltage 'v(s)' --current 'i(vdd)' --from 0 --to 2e-6
expect_figure "1.8 V into 180 ohm is 18 mW" power_mw 18 1e-6
expect_ok "measure count runs" "$measure" count --count 479 --window 32 --ndiv 31
expect_figure "479 counts over 32 periods at N = 31 is one off" count_error 1 0
expect_ok "measure worst largest runs" "$measure" worst --largest --name lock_us 3.5 9.25 1
expect_figure "largest of 3.5 9.25 1" lock_us 9.25 0
expect_ok "measure worst smallest runs" "$measure" worst --smallest 1 9.25 3.5
expect_figure "smallest of 1 9.25 3.5" worst 1 0
expect_figure "smallest is the first value" worst_index 0 0
expect_ok "measure lock runs" "$measure" lock --trace "$cases/model_trace.txt" --periods 2 --bound 2 --dco-period-ps 260
expect_figure "two good periods are locked" locked 1 0
expect_ok "measure lock over three periods runs" "$measure" lock --trace "$cases/model_trace.txt" --periods 3 --bound 2 --dco-period-ps 260
expect_figure "period without lock breaks the decision" locked 0 0

for name in garbled short_line nan empty; do
  expect_failure "measure rejects $name input" "$measure" frequency --file "$cases/$name.wrdata" --vector 0 --level 0
done
expect_failure "measure rejects a missing file" "$measure" frequency --file "$cases/missing.wrdata" --vector 0 --level 0
expect_failure "measure rejects a garbled trace" "$measure" lock --trace "$cases/garbled_trace.txt" --periods 2 --bound 2 --dco-period-ps 260
expect_failure "measure rejects an unknown option" "$measure" frequency --file "$tone" --vector 0 --level 0 --colour red
expect_failure "measure rejects an unknown command" "$measure" jitter --file "$tone"
expect_failure "measure rejects a missing option" "$measure" frequency --file "$tone" --vector 0
expect_failure "measure rejects a bad edge" "$measure" frequency --file "$tone" --vector 0 --level 0 --edge up
expect_failure "measure rejects a garbled value" "$measure" worst --largest 1 2x 3
expect_failure "measure rejects a tone with no crossing" "$measure" frequency --file "$tone" --vector 'v(s)' --level 0

# reference spur of a 100 MHz carrier with 0.02 rad of phase at 5 MHz (-40 dBc)
awk 'BEGIN { pi = 3.14159265358979; for (i = 0; i <= 10000; i++) { t = i * 1e-10
  printf " %.6e %.9e\n", t, sin(2 * pi * 1e8 * t + 0.02 * sin(2 * pi * 5e6 * t + 1)) } }' > pm.wrdata
expect_ok "measure spur runs" "$measure" spur --file pm.wrdata --vector 0 --level 0 --from 1e-7 --to 9e-7 --ref-hz 5e6
expect_figure "0.02 rad at the reference gives -40 dBc" spur_1_dbc -40 0.1
expect_figure "spur reads four whole periods" periods 4 0
expect_figure "spur reads the carrier's period" tank_period_ps 1e4 0.5
expect_failure "measure spur rejects one period" "$measure" spur --file pm.wrdata --vector 0 --level 0 --from 1e-7 --to 3.5e-7 --ref-hz 5e6
expect_failure "measure spur rejects a slow carrier" "$measure" spur --file "$tone" --vector 0 --level 0 --from 0 --to 2e-6 --ref-hz 5e5
expect_failure "measure spur rejects garbled input" "$measure" spur --file "$cases/garbled.wrdata" --vector 0 --level 0 --from 0 --to 1e-6 --ref-hz 5e6
expect_failure "measure spur needs a window" "$measure" spur --file pm.wrdata --vector 0 --level 0 --ref-hz 5e6

# loop model around the stub logic
params=$cases/model_stub.params
expect_ok "model runs" "$model" "$params" --trace trace.txt --step-out step.txt
expect_figure "model locks" locked 1 0
expect_figure "lock point is 16 tdc steps" fb_minus_ref_ps 160 5
expect_figure "self-test count within one" count_error 0 1
expect_figure "step of 100 ps starts at -100 ps" step_first_ps -100 2
expect_figure "stub acts 1.5 periods after the step plus the code delay" step_latency_periods 1.524 0.001
expect_figure "small-signal bandwidth" bw_mhz 1.014 0.01
expect_ok "model trace passes the lock decision" "$measure" lock --trace trace.txt --periods 32 --bound 2 --dco-period-ps 260.4
expect_figure "model trace is locked" locked 1 0

expect_ok "model with an early-offset tdc runs" "$model" "$params" --set tdc_offset_ps=30
expect_figure "tdc offset keeps lock" locked 1 0
expect_figure "tdc offset moves the lock point late" fb_minus_ref_ps 190 5
expect_ok "model with a fast dco runs" "$model" "$params" --set dco_freq_hz=3.8416e9 --set ref_step_ps=0
expect_figure "fast dco still locks" locked 1 0

# an edge inside the tdc reset window reads full-scale late
expect_ok "model with a late divider release runs" "$model" "$params" --set div_release_cycles=39 --set run_periods=40 --set ref_step_ps=0 --trace window.txt
window=$(awk '!/^#/ && $5 != "nan" && $5 > -3600 && $5 < -1100 { n++; if ($2 != 22) bad++ } END { print n + 0, bad + 0 }' window.txt)
if [ "${window% *}" -gt 0 ] && [ "${window#* }" -eq 0 ]; then record pass "edge in the reset window reads 38 ones"; else record fail "edge in the reset window reads 38 ones ($window)"; fi
first=$(awk '!/^#/ { print $3; exit }' window.txt)
if [ "$first" = 128 ]; then record pass "preset fine code holds from the first period"; else record fail "preset fine code holds from the first period ($first)"; fi

expect_ok "model with a dead oscillator runs" "$model" "$params" --set dco_dead=1
expect_figure "dead oscillator does not lock" locked 0 0
expect_figure "dead oscillator gives no step response" step_first_ps nan 0

expect_ok "model with register writes at start runs" "$model" "$params" --set "writes_at_start=7:8 0:0x0a" --set "writes_after_lock=none"
expect_figure "self-test started at reset runs before lock" count_windows 1 0
expect_figure "no self-test in lock leaves count_error unknown" count_error nan 0

# a reversed fine gain must not lock
expect_ok "model with reversed fine gain runs" "$model" "$params" --set dco_kdco_hz=-25e3 --set dco_fine_range_hz=-6.668e6
expect_figure "reversed fine gain does not lock" locked 0 0

# loop model around the project logic
project=$root/build/bin/adpll_model
typical=$root/model/typical.params
expect_ok "project model runs at N = 32" "$project" "$typical"
expect_figure "project model locks at N = 32" locked 1 0
expect_figure "project self-test at N = 32" count_error 0 1
expect_ok "project model runs at N = 31" "$project" "$typical" --set dco_freq_hz=3.72e9 \
  --set "writes_at_start=0:0x00" --set "writes_after_lock=7:32 0:0x08"
expect_figure "project model locks at N = 31" locked 1 0
expect_figure "project self-test at N = 31" count_error 0 1
expect_figure "project step response keeps its sign at N = 31" step_first_ps -100 2
expect_ok "project model without the small-signal check runs" "$project" "$typical" --no-small-signal \
  --set writes_after_lock=none
expect_figure "project model reads a retrim count of 0 to 3" retrims 1.5 1.5
if [ -z "$(figure bw_mhz "$output")" ]; then record pass "no small-signal figures"; else record fail "no small-signal figures"; fi

# the logic adds the dither back, so the lock point moves only when the model's delay is not d/8 of a step
expect_ok "project model with the dither delay runs" "$project" "$typical"
expect_figure "dithered lock point at 16 steps" fb_minus_ref_ps 160 1.5
expect_ok "project model without the dither delay runs" "$project" "$typical" --set tdc_dither_step_ps=0
expect_figure "undelayed start moves the lock point 3.5/8 step early" fb_minus_ref_ps 155.6 1.5
expect_ok "project model with twice the dither delay runs" "$project" "$typical" --set tdc_dither_step_ps=2.5
expect_figure "doubled delay moves the lock point 3.5/8 step late" fb_minus_ref_ps 164.4 1.5

# noise sources and the jitter run
expect_ok "project model without noise runs" "$project" "$typical" --set ref_step_ps=0
quiet=$(figure fb_minus_ref_ps "$output")
expect_ok "project model with noise sources at zero runs" "$project" "$typical" --set ref_step_ps=0 \
  --set noise_seed=9 --set tdc_noise_ps=0 --set dco_fm_white_hz2_per_hz=0
expect_figure "zero noise keeps the lock point exactly" fb_minus_ref_ps "$quiet" 0
jitter_run=("$project" "$typical" --no-small-signal --jitter --set run_periods=40000 --set ref_step_ps=0
  --set writes_after_lock=none --set noise_start_period=4000)
expect_ok "quantization-only jitter run" "${jitter_run[@]}"
expect_figure "quantization alone stays under 0.5 ps" jitter_ps 0.25 0.25
expect_ok "jitter run with a white tdc start noise" "${jitter_run[@]}" --set tdc_noise_ps=2
expect_figure "2 ps at the tdc start raises the jitter above 0.5 ps" jitter_ps 5.5 5
expect_ok "jitter run with the same seed again" "${jitter_run[@]}" --set tdc_noise_ps=2
again=$(figure jitter_ps "$output")
expect_ok "jitter run with another seed" "${jitter_run[@]}" --set tdc_noise_ps=2 --set noise_seed=5
if [ "$again" != "$(figure jitter_ps "$output")" ]; then record pass "seed changes the draw"; else record fail "seed changes the draw"; fi
expect_failure "jitter run rejects a record under three segments" "$project" "$typical" --jitter --set run_periods=8000
expect_failure "model rejects a negative noise" "$project" "$typical" --set tdc_noise_ps=-1

expect_failure "model rejects an unknown key" "$model" "$params" --set colour=1
expect_failure "model rejects a garbled value" "$model" "$params" --set tdc_step_ps=10ps
expect_failure "model rejects an unknown option" "$model" "$params" --speed 2
expect_failure "model rejects a missing file" "$model" "$cases/missing.params"
expect_failure "model rejects a garbled fine table" "$model" "$params" --set "dco_fine_table=100:0 120:x 150:1"
expect_failure "model rejects a fine table out of order" "$model" "$params" --set "dco_fine_table=120:0 100:0.3 150:1"
expect_ok "model with a fine table runs" "$model" "$params" --set "dco_fine_table=60:0 128:0.45 200:1"
expect_figure "model with a fine table locks" locked 1 0
grep -v '^tdc_step_ps' "$params" > short.params
expect_failure "model rejects a missing key" "$model" short.params
# law evaluation with a fine table
fit=$root/build/bin/dco_fit
grep -E '^dco_(freq_hz|coarse_ref|fine_ref|i1_ref|i1_offset|coarse_step_hz|kdco_hz|fine_range_hz|i1_exponent|i1_shift_hz|i1_shift_curve_hz|range_coarse_slope) ' \
  "$params" > law.params
expect_ok "law without a table runs" "$fit" law law.params --i1 40 --coarse 256 --fine 100 --fine-to 150
smooth=$(figure average_gain_hz "$output")
{ cat law.params; echo "dco_fine_table = 100:0 120:0.25 150:1"; } > table.params
expect_ok "law with a table runs" "$fit" law table.params --i1 40 --coarse 256 --fine 100 --fine-to 120
expect_figure "table's average gain over codes 100 to 120" average_gain_hz "$(awk -v g="$smooth" 'BEGIN { printf "%.6f", 0.25 * 50 * g / 20 }')" 0.01
{ cat law.params; echo "dco_fine_table = 100:0 120:0.25 15O:1"; } > garbled.params
expect_failure "law rejects a garbled table" "$fit" law garbled.params --i1 40 --coarse 256 --fine 100
expect_failure "law rejects --fine-to without --fine" "$fit" law table.params --i1 40 --target 3.84e9 --fine-to 120

expect_ok "small-signal check runs" "$model" --small-signal --alpha 0.044 --rho 2.2e-4 --latency 1
expect_figure "small-signal check gives 1.00 MHz" bw_mhz 1.003 0.01
expect_figure "small-signal check gives 0.68 dB" peaking_db 0.684 0.02

# linear parts of the jitter
parts=("$model" --noise-parts --alpha 0.044 --rho 2.2e-4 --latency 1.524 --ref-hz 120e6 --ndiv 32 --tdc-step-ps 12.42
  --fine-step-hz 35e3)
expect_ok "noise parts run" "${parts[@]}" --set tdc_noise_ps=0.1 --set ref_pm_floor_rad2_per_hz=1e-15 --table parts.txt
expect_figure "quiet divider has no part" linear_divider_ps 0 0
expect_figure "0.1 ps at the tdc start against the step over root 12" linear_tdc_ps \
  "$(awk -v q="$(figure linear_tdc_quantization_ps "$output")" 'BEGIN { printf "%.9f", q * 0.1 * sqrt(12) / 12.42 }')" 1e-6
expect_figure "total is the root sum of the parts" linear_total_ps \
  "$(awk '/^linear_/ && $1 != "linear_total_ps" { s += $3 * $3 } END { printf "%.9f", sqrt(s) }' <<< "$output")" 1e-6
table=$(awk 'NR == 1 { bad += $1 != "offset_hz" || NF != 10; next }
  { rows++; bad += NF != 10; if (rows == 1) first = $1; last = $1 } END { print rows + 0, bad + 0, first, last }' parts.txt)
if [ "$table" = "77 0 10000 6e+07" ]; then record pass "table runs 10 kHz to 60 MHz"; else record fail "table runs 10 kHz to 60 MHz ($table)"; fi
expect_failure "noise parts reject a nan alpha" "${parts[@]/0.044/nan}"
expect_failure "noise parts reject a negative density" "${parts[@]}" --set dco_fm_white_hz2_per_hz=-1
expect_failure "noise parts reject a band above half the rate" "${parts[@]/120e6/100e6}"
expect_failure "noise parts need a fine step" "${parts[@]:0:${#parts[@]}-2}"
expect_failure "noise parts reject a fractional divider" "${parts[@]}" --ndiv 31.5
expect_failure "noise parts reject an unknown key" "${parts[@]}" --set colour=1
expect_failure "noise parts reject an unstable loop" "${parts[@]}" --alpha 1.5
expect_failure "noise parts reject a table they cannot write" "${parts[@]}" --table missing/parts.txt

# the trim DAC's judge
dac=$root/benches/i1dac.sh
expect_ok "dac judge passes rising steps" bash "$dac" --log "$cases/i1dac_rising.log" tt
expect_figure "dac judge prints the smallest step" tt_min_step_pct 1.04 1e-9
expect_figure "dac judge prints the largest step" tt_max_step_pct 2.9 1e-9
expect_failure "dac judge fails a falling step" bash "$dac" --log "$cases/i1dac_falling.log" ss
expect_failure "dac judge fails a step over 3%" bash "$dac" --log "$cases/i1dac_coarse.log" ff
expect_failure "dac judge fails a truncated output" bash "$dac" --log "$cases/i1dac_truncated.log" tt
expect_failure "dac judge fails a missing output" bash "$dac" --log "$cases/i1dac_missing.log" tt
said=$(bash "$dac" --log "$cases/i1dac_falling.log" ss 2> /dev/null)
if grep -q '^i1dac: not monotonic at ss' <<< "$said"; then
  record pass "dac judge says not monotonic"
else
  record fail "dac judge says not monotonic"
fi

# the TDC bench's judge
tdc=$root/benches/tdc.sh
expect_ok "tdc judge passes a step of 12.9 ps" bash "$tdc" --log "$cases/tdc_good.log" ss
expect_figure "tdc judge prints the step" ss_step_ps 12.8989 1e-9
expect_figure "tdc judge prints the offset" ss_offset_ps 110.145 1e-9
expect_failure "tdc judge fails a step over 15 ps" bash "$tdc" --log "$cases/tdc_wide.log" ss
expect_failure "tdc judge fails a sweep out of order" bash "$tdc" --log "$cases/tdc_unordered.log" tt
expect_failure "tdc judge fails a truncated output" bash "$tdc" --log "$cases/tdc_truncated.log" ff
expect_failure "tdc judge fails a missing output" bash "$tdc" --log "$cases/tdc_missing.log" ff
said=$(bash "$tdc" --log "$cases/tdc_wide.log" ss 2> /dev/null)
if grep -q '^tdc: step of 52.1818 ps at ss' <<< "$said"; then
  record pass "tdc judge says the step"
else
  record fail "tdc judge says the step"
fi

passed=$(grep -c '^pass ' "$log")
failed=$(grep -c '^fail ' "$log")
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
