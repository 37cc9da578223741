#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
dir=${SIGNOFF_DIR:-$root/build/run/model-$corner}
mkdir -p "$dir"
bin=$root/build/bin
[ -x "$bin/adpll_model" ] && [ -x "$bin/measure" ] && [ -x "$bin/dco_fit" ] || make -s -C "$root/model" >&2
params=$root/model/typical.params
source "$root/benches/pool.sh"
parallel=${MODEL_PARALLEL:-3}
failed=0

figure() {
  local value
  value=$(sed -n "s/^$1 = \(.*\)$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "model.sh: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

# a figure that cannot be formed is reported and fails the bench at the end
report() {
  if [[ $2 =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
    echo "$1 = $2"
  else
    echo "model.sh: $1 could not be formed ($2)" >&2
    failed=1
  fi
}

# a figure that a later step may lack, without leaving the script
optional_figure() {
  { sed -n "s/^$1 = \(.*\)$/\1/p" "$2" 2> /dev/null || true; } | tail -n 1
}

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

# supply and the codes of the 3.84 and 3.72 GHz bands at each corner, from the DCO notes; the fit
# takes its reference from the measured frequency, so a guess needs only to lie within a few bands
read -r vdd guess <<< "$(awk -v c="$corner" '$1 == c { print $2, $3 }' <<< "tt 1.8 305
ss 1.71 419
ff 1.89 151")"
[ -n "$guess" ] || { echo "model.sh: unknown corner $corner" >&2; exit 2; }

# the loop bench runs this script first with LOOP_NDIV set: the pass alone (law runs, TDC sweep,
# fit and the calibration of both outputs), then it stops
outputs="31 32"
vdd=${SIGNOFF_VDD:-$vdd}
key() { sed -n "s/^$1 *= *\([^ #]*\).*/\1/p" "$params"; }
ref_hz=$(key ref_freq_hz)
kp=$(key loop_kp)
ki=$(key loop_ki)
latency=$(key loop_latency_periods)

# band-tracking window, as the logic has it
read -r track_low track_high <<< "$(sed -n "s/.*TRACK_\(LOW\|HIGH\) *= *[0-9]*'d\([0-9]*\);.*/\2/p" \
  "$root/rtl/adpll_sequencer.sv" | tr '\n' ' ')"
[ -n "$track_high" ] || { echo "model.sh: no band-tracking window in rtl/adpll_sequencer.sv" >&2; exit 1; }

# dco runs: one transient a list of coarse:fine states at one i1 code, 5 ns a state and the
# last 1.5 ns of each measured. A large code change at low I1 takes about 3 ns to settle. The
# first state lasts 40 ns, well past the tank's settling after start-up (within 0.1 MHz by
# 25 ns at ss), and every run ends on its first state again. The fit removes the drift between
# the two, and a drift above 0.1 MHz fails the bench, because the fit would rest on a moving tank.
# After a swing of the whole fine bank the tank recovers by about 0.1 MHz over 10 ns at ss, and
# a window of 1.5 ns reads the divider's load pattern at about 0.1 MHz, so the repeated states
# are measured over 4.5 ns and the last one lasts 20 ns.
max_step=5p
i1_codes="8 28 48"
i1_ref=28
fine_ref=128
first_ns=40
state_ns=5
last_ns=20
settle_ns=3.5
repeat_window_ns=4.5
drift_limit_mhz=0.1

schedule() {
  awk -v first="$first_ns" -v length_ns="$state_ns" -v last="$last_ns" -v settle="$settle_ns" \
    -v repeat="$repeat_window_ns" -v states="$1" -v vdd="$vdd" 'BEGIN {
    n = split(states, list, " ")
    for (j = 1; j <= n; j++) { split(list[j], pair, ":"); coarse[j] = pair[1]; fine[j] = pair[2] }
    for (j = 1; j <= n; j++) begin[j] = (j == 1) ? 0 : first + (j - 2) * length_ns
    begin[n + 1] = begin[n] + last
    for (j = 1; j <= n; j++) from[j] = (j == 1 || j == n) ? begin[j + 1] - repeat : begin[j + 1] - length_ns + settle
    printf ".param stop_time=%gn window_from=%gn window_to=%gn\n", begin[n + 1], begin[2] - length_ns + settle, begin[2]
    for (b = 0; b < 28; b++) {
      name = (b < 9) ? "c" b : "g" (b - 9)
      line = "v" name " s" name " 0 pwl(0"
      for (j = 1; j <= n; j++) {
        if (b < 9) on = int(coarse[j] / 2 ^ b) % 2
        else if (b < 13) on = int(fine[j] / 2 ^ (b - 9)) % 2
        else on = (int(fine[j] / 16) >= b - 12)
        level = on ? vdd : 0
        line = line ((j > 1) ? sprintf(" %gn %s", begin[j] + 0.05, level) : " " level)
        if (j < n) line = line sprintf(" %gn %s", begin[j + 1], level)
      }
      print line ")"
      print "r" name " s" name " " name " 100"
    }
    for (j = 1; j <= n; j++)
      printf "* state %d %d %g %g\n", coarse[j], fine[j], from[j] * 1e-9, begin[j + 1] * 1e-9
  }'
}

pids=()
names=()
launch() {
  local name=$1 deck=$2; shift 2
  mkdir -p "$dir/$name"
  while [ "${#pids[@]}" -ge "$parallel" ]; do settle_one; done
  { TIMEFORMAT='%3U %3S'
    time RUN_DIR=$dir/$name "$root/benches/run.sh" "$deck" "$corner" "$@" > "$dir/$name/figures.txt" 2> "$dir/$name/errors.txt"
  } 2> "$dir/$name/cpu.txt" &
  pids+=("$!")
  names+=("$name")
}
settle_one() {
  local pid=${pids[0]} name=${names[0]}
  pids=("${pids[@]:1}")
  names=("${names[@]:1}")
  if ! wait "$pid"; then
    echo "model.sh: run $name failed" >&2
    cat "$dir/$name/errors.txt" >&2
    exit 1
  fi
}
settle_all() { while [ "${#pids[@]}" -gt 0 ]; do settle_one; done; }

dco_run() {
  local name=$1 i1=$2 ndiv=$3 states=$4 divider=${5:-0}
  mkdir -p "$dir/$name"
  schedule "$states" > "$dir/$name/schedule.spice"
  launch "$name" benches/dco_law_tb.sp i1code="$i1" ndiv="$ndiv" max_step="$max_step" trace_divider="$divider"
}

# drift between a run's first state and the same state at its end, and the run's cpu time
dco_drift() {
  local name=$1 first last drift
  first=$(head -n 1 "$dir/$name/points.txt")
  last=$(tail -n 1 "$dir/$name/points.txt")
  [ "$(cut -d ' ' -f 1-3 <<< "$first")" = "$(cut -d ' ' -f 1-3 <<< "$last")" ] ||
    { echo "model.sh: $name does not end on its first state" >&2; exit 1; }
  drift=$(calc "($(cut -d ' ' -f 4 <<< "$last") - $(cut -d ' ' -f 4 <<< "$first")) / 1e6")
  report "${name}_drift_mhz" "$drift"
  echo "${name}_cpu_s = $(awk '{ print $1 + $2 }' "$dir/$name/cpu.txt")"
  if awk -v d="$drift" -v limit="$drift_limit_mhz" 'BEGIN { exit !(d > limit || -d > limit) }'; then
    echo "model.sh: $name drifted $drift MHz between its first and last states (limit $drift_limit_mhz)" >&2
    failed=1
  fi
}

# "coarse fine i1 frequency_hz time_s" for every state of a run
dco_points() {
  local name=$1 i1=$2 coarse fine from to frequency
  while read -r _ _ coarse fine from to; do
    frequency=$("$bin/measure" frequency --file "$dir/$name/tank.wrdata" --vector 0 --level 0 \
      --from "$from" --to "$to" | sed -n 's/^freq_mhz = //p')
    [ -n "$frequency" ] || { echo "model.sh: no frequency in $name at $coarse:$fine" >&2; exit 1; }
    echo "$coarse $fine $i1 $(calc "$frequency * 1e6") $(calc "($from + $to) / 2")"
  done < <(grep '^\* state' "$dir/$name/schedule.spice")
}

start=$(date +%s)

# a run of the model on the pass's law, TDC and divider figures, in a slot of its own unless its
# batch holds slots for it; the bench's offset is the pin delay that reads 16, the model's the
# delay before the first stage
model() {
  local runner=(pool_run)
  [ "${pool_held:-0}" = 0 ] || runner=()
  "${runner[@]}" "$bin/adpll_model" "$params" "${law[@]}" --set tdc_step_ps="$tdc_step" \
    --set tdc_dither_step_ps="$(calc "$tdc_step / 8")" \
    --set tdc_offset_ps="$(calc "$tdc_offset - 16 * $tdc_step")" \
    --set div_delay_ps="$divider_ps" --set ref_step_ps=0 --set writes_after_lock=none "$@"
}

run_periods=4000

# Batches of model runs hold their slots of the pool together. Taken one at a time, each run of
# about a second waited for a slot like a transistor run, and in the CI run of commit c4a8f19 the
# 1,024-start sweep at ss took 40 minutes of wall time behind the loop's transistor runs.
# batch WIDTH JOB ENTRY...: JOB ENTRY for every entry (split into words), WIDTH at a time, in a
# subshell that holds WIDTH slots; it fails if any job failed.
side_by_side() {
  local width=$1 job=$2 entry failed_jobs=0
  shift 2
  for entry in "$@"; do
    while [ "$(jobs -rp | wc -l)" -ge "$width" ]; do wait -n || failed_jobs=1; done
    $job $entry &
  done
  while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed_jobs=1; done
  return "$failed_jobs"
}
batch() (
  pool_held=1
  pool_run_wide "$1" side_by_side "$@"
)

# Jitter runs of 60000 periods hold three 16384-period segments after lock and a margin. The
# reference noise is an assumption about the reference (-150 dBc/Hz floor, -135 dBc/Hz at 10 kHz),
# not a figure of this design.
jitter_periods=60000
jitter_seeds="1 2 3 4 5 6 7 8"
jitter_ref_floor=1e-15
jitter_ref_flicker=3.06e-10

# cold start from a coarse code, with the law moved by a share of a coarse step
cold_start() {
  local ndiv=$1 start=$2 offset=$3 out=$4; shift 4
  local control=$(( ndiv == 32 ? 2 : 0 ))
  # the fitted trim exponent (in 1/64) and bank curvature (in 2^-14 a code) go to page 1 first
  local writes="0:$((128 + control + 1)) 2:$trim_exponent 12:$curvature 0:$((control + 1))"
  writes="$writes 2:$((start % 256)) 3:$((start / 256)) 0:$control"
  local frequency step
  frequency=$(sed -n 's/^dco_freq_hz = //p' "$dir/law.params")
  step=$(sed -n 's/^dco_coarse_step_hz = //p' "$dir/law.params")
  model --set run_periods="$run_periods" --set writes_at_start="$writes" \
    --set dco_freq_hz="$(calc "$frequency + $offset * $step")" "$@" > "$out"
}

# The pass: law runs, the TDC sweep, the fit and the calibration of both outputs in the model
# fitted to them. Within one sign-off run the model bench and both loop runs at a corner take the
# same pass, kept in the run's spec folder, which signoff empties at every run; a bench run by
# hand makes its own. The folder is named by the corner and a digest of the header and netlist
# less their comment lines (signoff names the bench there, and the loop's header adds its N,
# which no deck of the pass reads, so the pass runs on a copy without that line), and of this
# script, run.sh, the decks, cells, model and logic. The first bench to need it runs it under a
# lock into a folder of its own and renames that at the end; the others wait on the lock and read
# the renamed folder, so a pass that stopped part-way is never read.
declare -A trimmed band_code
model_outer_dir=$dir
spec_dir=$(dirname "$(dirname "$(cd "${BENCH_DIR:-$dir}" && pwd)")")
if [ -n "${SIGNOFF_CORNER:-}" ] && [ "$(basename "$spec_dir")" = spec ]; then
  pass_home=$spec_dir/pass
else
  pass_home=$dir/pass
  rm -rf "$pass_home"
fi
pass_key=$( {
  echo "$corner $vdd"
  [ -z "${SIGNOFF_HEADER:-}" ] || grep -v -e '^\*' -e '^\.param ndiv=' "$SIGNOFF_HEADER"
  [ -z "${SIGNOFF_NETLIST:-}" ] || grep -v '^\*' "$SIGNOFF_NETLIST"
  cat "$root"/benches/model.sh "$root"/benches/run.sh "$root"/benches/*.sp "$root"/benches/*.spice \
    "$root"/cells/*.sp "$root"/top/*.sp "$root"/rtl/*.sv "$root"/model/*.cpp "$root"/model/*.hpp \
    "$root"/model/typical.params
} | sha1sum | cut -c 1-16)
pass=$pass_home/$corner-$pass_key
mkdir -p "$pass_home"
exec {pass_lock}> "$pass.lock"
flock "$pass_lock"
pass_run_here=0
if [ ! -d "$pass" ]; then
  pass_run_here=1
  work=$pass.part.$$
  rm -rf "$work"
  mkdir -p "$work"
  outer_header=${SIGNOFF_HEADER:-}
  if [ -n "$outer_header" ]; then
    grep -v '^\.param ndiv=' "$outer_header" > "$work/pass_header.spice"
    export SIGNOFF_HEADER=$work/pass_header.spice
  fi
  dir=$work
  failed=0
  # a pass that stops part-way still shows what it printed in this bench's own output
  exec {outer_out}>&1 {outer_err}>&2
  trap 'cat "$work/figures.txt" >&$outer_out; cat "$work/errors.txt" >&$outer_err' EXIT
  # ---- the pass, with its output into its folder ----
  {
# law runs at three i1 codes on one coarse code, and a second coarse code at the reference i1 in
# a run of its own: a jump of 70 coarse codes leaves the plates settling for longer than a state
low_band=$(( guess >= 140 ? guess - 70 : guess + 70 ))
for i1 in $i1_codes; do
  states="$guess:128 $guess:0 $guess:64 $guess:192 $guess:255 $guess:128"
  dco_run "law_i1_$i1" "$i1" 32 "$states" "$(( i1 == i1_ref ))"
done
dco_run law_band "$i1_ref" 32 "$low_band:128 $low_band:0 $low_band:255 $low_band:128"
# tdc step and offset from a sweep of seven stop delays, 41 ps apart so that every count is
# met at a different phase of the step
launch tdc benches/tdc_tb.sp delay_ps=20 step_ps=41 points=7
settle_all
echo "dco_max_step_ps = $(figure max_step_ps "$dir/law_i1_$i1_ref/figures.txt")"

: > "$dir/points.txt"
for i1 in $i1_codes; do
  dco_points "law_i1_$i1" "$i1" > "$dir/law_i1_$i1/points.txt"
  dco_drift "law_i1_$i1"
  cat "$dir/law_i1_$i1/points.txt" >> "$dir/points.txt"
done
# the fit removes one drift a code, so the second band's repeated state is left out of it
dco_points law_band "$i1_ref" > "$dir/law_band/points.txt"
dco_drift law_band
sed '$d' "$dir/law_band/points.txt" >> "$dir/points.txt"
"$bin/dco_fit" "$dir/points.txt" --coarse-ref "$guess" --i1-ref "$i1_ref" --fine-ref "$fine_ref" \
  --params-out "$dir/law.params" > "$dir/fit.txt"
cat "$dir/fit.txt"
law=()
while read -r name _ value; do law+=(--set "$name=$value"); done < "$dir/law.params"
divider_ps=$(figure input_to_fb_ps "$dir/law_i1_$i1_ref/figures.txt")
echo "div_delay_ps = $divider_ps"

tdc_step=$(figure step_ps "$dir/tdc/figures.txt")
tdc_offset=$(figure offset_ps "$dir/tdc/figures.txt")
report tdc_step_ps "$tdc_step"
echo "tdc_offset_ps = $tdc_offset"
[ "$(figure monotonic "$dir/tdc/figures.txt")" = 1 ] || { echo "model.sh: tdc not monotonic" >&2; failed=1; }

# the parameter set of the model runs below, for the logic bench at this corner
{
  echo "# Generated by benches/model.sh $corner from its own DCO, TDC and divider runs on the"
  echo "# schematic: the fitted DCO law, the TDC step and offset, and the divider delay, on the"
  echo "# rest of model/typical.params."
  { cat "$dir/law.params"
    echo "tdc_step_ps = $tdc_step"
    echo "tdc_dither_step_ps = $(calc "$tdc_step / 8")"
    echo "tdc_offset_ps = $(calc "$tdc_offset - 16 * $tdc_step")"
    echo "div_delay_ps = $divider_ps"
  } | awk 'NR == FNR { value[$1] = $3; order[++n] = $1; next }
           /^#/ && !body { next }
           { body = 1 }
           $2 == "=" && ($1 in value) { print $1 " = " value[$1]; seen[$1] = 1; next }
           { print }
           END { for (i = 1; i <= n; i++) if (!(order[i] in seen)) print order[i] " = " value[order[i]] }' - "$params"
} > "$dir/model.params"

trim_exponent=$(calc "int(64 * $(sed -n 's/^dco_i1_exponent = //p' "$dir/law.params") + 0.5)")
echo "trim_exponent_64 = $trim_exponent"
curvature=$(calc "int(16384 * $(figure fit_curvature "$dir/fit.txt") + 0.5)")
[ "$curvature" -ge 0 ] && [ "$curvature" -le 63 ] || { echo "model.sh: bank curvature $curvature is outside the register" >&2; exit 1; }
echo "curvature_16384 = $curvature"

# calibration from the band nearest each output
for ndiv in $outputs; do
  target=$(calc "$ndiv * $ref_hz")
  "$bin/dco_fit" law "$dir/law.params" --i1 "$i1_ref" --target "$target" > "$dir/band_$ndiv.txt"
  band_code[$ndiv]=$(figure band "$dir/band_$ndiv.txt")
  cold_start "$ndiv" "${band_code[$ndiv]}" 0 "$dir/calibration_$ndiv.txt"
  trimmed[$ndiv]=$(figure final_i1 "$dir/calibration_$ndiv.txt")
  echo "calibration_${ndiv}_locked = $(figure locked "$dir/calibration_$ndiv.txt")"
  echo "calibration_${ndiv}_calfail = $(figure calfail "$dir/calibration_$ndiv.txt")"
  echo "trimmed_i1_$ndiv = ${trimmed[$ndiv]}"
  echo "final_coarse_$ndiv = $(figure final_coarse "$dir/calibration_$ndiv.txt")"
  echo "final_fine_$ndiv = $(figure final_fine "$dir/calibration_$ndiv.txt")"
done

  # ---- end of the pass ----
  # the lock is closed for the simulators, so that one left running by a killed pass never holds it
  } > "$work/figures.txt" 2> "$work/errors.txt" {pass_lock}>&-
  trap - EXIT
  exec {outer_out}>&- {outer_err}>&-
  echo "$failed" > "$work/failed"
  [ -z "$outer_header" ] || export SIGNOFF_HEADER=$outer_header
  dir=$model_outer_dir
  mv "$work" "$pass"
fi
flock -u "$pass_lock"
exec {pass_lock}>&-

# the pass's figures and files, as if run here, and its values again from its files
cat "$pass/figures.txt"
cat "$pass/errors.txt" >&2
failed=$(cat "$pass/failed")
echo "pass_dir = ${pass#"$root"/}"
echo "pass_run_here = $pass_run_here"
# its small files, not the waveforms
tar -C "$pass" --exclude='*.wrdata' --exclude=./failed --exclude=./figures.txt \
  --exclude=./errors.txt -cf - . | tar -C "$dir" -xf -
law=()
while read -r name _ value; do law+=(--set "$name=$value"); done < "$dir/law.params"
divider_ps=$(figure input_to_fb_ps "$dir/law_i1_$i1_ref/figures.txt")
tdc_step=$(figure step_ps "$dir/tdc/figures.txt")
tdc_offset=$(figure offset_ps "$dir/tdc/figures.txt")
trim_exponent=$(figure trim_exponent_64 "$pass/figures.txt")
curvature=$(figure curvature_16384 "$pass/figures.txt")
for ndiv in $outputs; do
  band_code[$ndiv]=$(figure band "$dir/band_$ndiv.txt")
  trimmed[$ndiv]=$(figure final_i1 "$dir/calibration_$ndiv.txt")
done

cpu_wall() {
  read -r -a stat < /proc/$$/stat
  echo "cpu_s = $(calc "(${stat[13]} + ${stat[14]} + ${stat[15]} + ${stat[16]}) / $(getconf CLK_TCK)")"
  echo "wall_s = $(( $(date +%s) - start ))"
}
if [ -n "${LOOP_NDIV:-}" ]; then
  cpu_wall
  exit "$failed"
fi

# the dco at the largest i1 code, started from a small kick with the buffer and its load: the
# architecture asks for a start within 10 ns and 0.6 V of differential amplitude
launch dco63 benches/dco_start_tb.sp coarse="$guess" i1code=63
settle_all
amplitude63=$(figure amplitude_v "$dir/dco63/figures.txt")
start63=$(figure start_ns "$dir/dco63/figures.txt")
report dco63_amplitude_v "$amplitude63"
report dco63_start_ns "$start63"
echo "dco63_cpu_s = $(awk '{ print $1 + $2 }' "$dir/dco63/cpu.txt")"
if ! awk -v a="$amplitude63" -v t="$start63" 'BEGIN { exit !(a >= 0.6 && t > 0 && t <= 10) }'; then
  echo "model.sh: the dco at i1 code 63 did not start within 10 ns to 0.6 V ($start63 ns, $amplitude63 V)" >&2
  failed=1
fi

# fine bank as a code table at the trimmed I1 of N = 32, in ascending order in forced-swing
# transients. A code read right after a jump carries its history (up to 17 aF), so the table keeps
# only codes read right after the code below them, and a code read after a jump only settles the
# bank. The grid is 20 codes apart over the tracking window, and each boundary b is the step from
# b to b + 1 across one kind of group carry: 15 to 16, 7 to 8, 1 to 2, 3 to 4 and 11 to 12.
# The list is cut into three transients side by side where a jump comes anyway.
table_grid="44 64 84 104 124 144 164 184 204"
table_boundaries="63 103 143 145 163 203"
table_runs=("43 44 62 63 64 83 84 123 124" "102 103 104 142 143 144 145 146" "162 163 164 183 184 202 203 204")
table_ndiv=32
table_dir=$dir/fine_table
mkdir -p "$table_dir"

# The table runs at 16 cycles and 2 ps a code, about 6.5 CPU seconds a code on the bank of
# identical cells. At tt and I1 code 24 a settle of 16 cycles reads the same capacitance as 40 to
# ten digits, and a code read again after a step down agrees with its first reading to ten
# digits. Longer steps read the steps wrong: at 5 ps 62 to 63 read -33.6 aF against -18.8 aF
# at 2 ps, at 3 ps -5.4 aF, and at 10 ps code 64 read 57.54 fF after 63 and 57.14 fF after 65.
table_settle=16
table_step=2p
table_i1=${trimmed[$table_ndiv]}
nearest=$(for i1 in $i1_codes; do echo "$(( (i1 - table_i1) ** 2 )) $i1"; done | sort -n | head -n 1 | cut -d ' ' -f 2)
table_start=$(date +%s)
table_pids=()
table_wait() {
  wait "${table_pids[$1]}" ||
    { echo "model.sh: fine table run $1 failed" >&2; cat "$table_dir/part_$1/errors.txt" >&2; exit 1; }
}
for part in "${!table_runs[@]}"; do
  (( part < parallel )) || table_wait $((part - parallel))
  mkdir -p "$table_dir/part_$part"
  tr ' ' '\n' <<< "${table_runs[$part]}" > "$table_dir/part_$part/codes.txt"
  { TIMEFORMAT='%3U %3S'
    time RUN_DIR=$table_dir/part_$part bash "$root/benches/fine_table.sh" "$corner" "$table_dir/part_$part/codes.txt" \
      i1code="$table_i1" freq="$(calc "$table_ndiv * $ref_hz")" max_step="$table_step" settle_cycles="$table_settle" \
      amplitude="$(figure amplitude_v "$dir/law_i1_$nearest/figures.txt")" \
      common="$(figure common_mode_v "$dir/law_i1_$nearest/figures.txt")" \
      > "$table_dir/part_$part/table.txt" 2> "$table_dir/part_$part/errors.txt"
  } 2> "$table_dir/part_$part/cpu.txt" &
  table_pids+=("$!")
done
for part in "${!table_runs[@]}"; do
  (( part < ${#table_runs[@]} - parallel )) || table_wait "$part"
done
for part in "${!table_runs[@]}"; do cat "$table_dir/part_$part/table.txt"; echo break; done > "$table_dir/table.txt"

# DCO phase noise at the N = 32 trim and the edge noise, beside the cold-start sweep. Each
# bench's status goes to a file and its job never fails, because the sweep waits on any job.
noise_dir=$dir/noise
mkdir -p "$noise_dir"
noise_codes=(coarse="$(figure final_coarse "$dir/calibration_32.txt")" i1code="${trimmed[32]}"
  fine="$(figure final_fine "$dir/calibration_32.txt")")
{ if RUN_DIR=$noise_dir bash "$root/benches/dco_noise.sh" "$corner" "${noise_codes[@]}" \
    > "$noise_dir/figures.txt" 2> "$noise_dir/errors.txt"; then echo 0; else echo 1; fi > "$noise_dir/status.txt"
} &
noise_pid=$!
edge_dir=$dir/edge
mkdir -p "$edge_dir"
{ if RUN_DIR=$edge_dir bash "$root/benches/edge_noise.sh" "$corner" > "$edge_dir/figures.txt" 2> "$edge_dir/errors.txt"
  then echo 0; else echo 1; fi > "$edge_dir/status.txt"
} &
edge_pid=$!
echo "fine_table_i1 = $table_i1"
echo "fine_table_cpu_s = $(cat "$table_dir"/part_*/cpu.txt | awk '{ sum += $1 + $2 } END { print sum }')"
echo "fine_table_wall_s = $(( $(date +%s) - table_start ))"

# the smooth law's 20-code averages and its mean over the grid, before the table joins the law
"$bin/dco_fit" law "$dir/law.params" --i1 "$table_i1" --target "$(calc "$table_ndiv * $ref_hz")" > "$table_dir/band.txt"
table_band=$(figure band "$table_dir/band.txt")
read -r -a grid <<< "$table_grid"
for pair in "${grid[0]} ${grid[-1]}" $(for code in "${grid[@]:0:${#grid[@]}-1}"; do echo "$code:$((code + 20))"; done); do
  read -r from to <<< "${pair/:/ }"
  "$bin/dco_fit" law "$dir/law.params" --i1 "$table_i1" --coarse "$table_band" --fine "$from" --fine-to "$to" \
    > "$table_dir/law_$from-$to.txt"
  echo "$from $to $(figure average_gain_hz "$table_dir/law_$from-$to.txt")"
done > "$table_dir/law_averages.txt"

# The tank capacitance falls as the code rises. Steps are in local mean steps (the grid window
# holding the boundary), and the 20-code gains compare each window with the grid's mean, for
# the table and the law alike, because the forced swing's scale is not the oscillator's.
awk -v grid="$table_grid" -v boundaries="$table_boundaries" '
  BEGIN { previous = -2 }
  FILENAME == ARGV[1] && $1 == "break" { previous = -2; next }
  FILENAME == ARGV[1] {
    if ($2 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "no capacitance at code " $1 > "/dev/stderr"; exit 1 }
    cap[$1] = $2
    if ($1 == previous + 1) kept[++count] = $1
    previous = $1
    next
  }
  { law[$1 "-" $2] = $3 }
  END {
    n = split(grid, g, " ")
    first = g[1]; last = g[n]
    mean = (cap[first] - cap[last]) / (last - first)
    law_mean = law[first "-" last]
    low = 1e9; high = -1e9
    for (i = 1; i < n; i++) {
      gain = 100 * (((cap[g[i]] - cap[g[i + 1]]) / 20 / mean) / (law[g[i] "-" g[i + 1]] / law_mean) - 1)
      printf "fine_gain20_pct_%d = %.2f\n", g[i], gain
      if (gain < low) low = gain
      if (gain > high) high = gain
    }
    printf "fine_gain20_min_pct = %.2f\nfine_gain20_max_pct = %.2f\n", low, high
    m = split(boundaries, b, " ")
    low = 1e9; high = -1e9
    for (j = 1; j <= m; j++) {
      for (i = 1; i < n && g[i] <= b[j]; i++) window = i
      steps = (cap[b[j]] - cap[b[j] + 1]) / ((cap[g[window]] - cap[g[window + 1]]) / 20)
      printf "fine_boundary_steps_%d = %.3f\n", b[j], steps
      if (steps < low) low = steps
      if (steps > high) high = steps
    }
    printf "fine_boundary_max_steps = %.3f\nfine_boundary_min_steps = %.3f\n", high, low
    printf "fine_mean_step_af = %.3f\n", 1000 * mean
    for (k = 2; k <= count; k++)
      for (i = k; i > 1 && kept[i - 1] > kept[i]; i--) { swap = kept[i]; kept[i] = kept[i - 1]; kept[i - 1] = swap }
    line = ""
    for (k = 1; k <= count; k++)
      if (kept[k] >= first && kept[k] <= last)
        line = line sprintf(" %d:%.6f", kept[k], (cap[first] - cap[kept[k]]) / (cap[first] - cap[last]))
    print "dco_fine_table =" line
  }' "$table_dir/table.txt" "$table_dir/law_averages.txt" > "$table_dir/figures.txt" ||
  { echo "model.sh: fine table incomplete" >&2; exit 1; }
cat "$table_dir/figures.txt"

# the table joins the law of the bandwidth and the cold starts
table=$(figure dco_fine_table "$table_dir/figures.txt")
echo "dco_fine_table = $table" >> "$dir/law.params"
echo "dco_fine_table = $table" >> "$dir/model.params"
law+=(--set "dco_fine_table=$table")

# the grid window holding a code, for the table's 20-code average gain there
table_window() {
  local code from=${grid[0]}
  for code in "${grid[@]:0:${#grid[@]}-1}"; do (( code <= $1 )) && from=$code; done
  echo "$from $((from + 20))"
}

# loop gain after trim at both ends of the band-tracking window. The logic scales Kp and Ki by
# (1 - kappa u)^2 with its curvature register, so the same factor goes into the check.
for ndiv in 31 32; do
  "$bin/dco_fit" law "$dir/law.params" --i1 "${trimmed[$ndiv]}" --target "$(calc "$ndiv * $ref_hz")" \
    > "$dir/trimmed_band_$ndiv.txt"
  band=$(figure band "$dir/trimmed_band_$ndiv.txt")
  for end in $track_low $track_high; do
    read -r from to <<< "$(table_window "$end")"
    "$bin/dco_fit" law "$dir/law.params" --i1 "${trimmed[$ndiv]}" --coarse "$band" --fine "$from" --fine-to "$to" \
      > "$dir/gain_${ndiv}_$end.txt"
    gain=$(figure average_gain_hz "$dir/gain_${ndiv}_$end.txt")
    schedule=$(calc "(1 - $curvature / 16384 * ($end - $fine_ref)) ^ 2")
    scale="$gain * $schedule / ($tdc_step * 1e-12) / ($ndiv * $ref_hz * $ref_hz)"
    "$bin/adpll_model" --small-signal --alpha "$(calc "$kp * $scale")" --rho "$(calc "$ki * $scale")" \
      --latency "$latency" --ref-hz "$ref_hz" > "$dir/loop_${ndiv}_$end.txt"
    echo "kdco_khz_${ndiv}_$end = $(calc "$gain / 1e3")"
    echo "gain_schedule_${ndiv}_$end = $schedule"
    echo "bw_mhz_${ndiv}_$end = $(figure bw_mhz "$dir/loop_${ndiv}_$end.txt")"
    echo "peaking_db_${ndiv}_$end = $(figure peaking_db "$dir/loop_${ndiv}_$end.txt")"
  done
done
for what in bw_mhz peaking_db; do
  for ndiv in 31 32; do
    for end in $track_low $track_high; do report "$what" "$(figure "$what" "$dir/loop_${ndiv}_$end.txt")"; done
  done
done

# dead oscillator and cold starts, side by side: every 32nd coarse code at both N, four divider
# release counts and four target positions across a coarse step, as the logic bench's sweep
sweep_dir=$dir/sweep
rm -rf "$sweep_dir"
mkdir -p "$sweep_dir"
# the small-signal check is the same for every start and costs most of a run, so it is left out
sweep_job() {
  local ndiv=$1 start_code=$2 release=$3 offset=$4
  local name=${ndiv}_${start_code}_${release}_$offset
  cold_start "$ndiv" "$start_code" "$offset" "$sweep_dir/cold_$name.txt" --no-small-signal \
    --set div_release_cycles="$release"
  cold_start "$ndiv" "$start_code" "$offset" "$sweep_dir/dead_$name.txt" --no-small-signal \
    --set div_release_cycles="$release" --set dco_dead=1
}
starts=()
for ndiv in 31 32; do
  for start_code in $(seq 0 32 511); do
    for release in 14 19 24 30; do
      for offset in 0 0.25 0.5 0.75; do starts+=("$ndiv $start_code $release $offset"); done
    done
  done
done
# one slot fewer while the noise bench runs beside the sweep
width=$parallel
kill -0 "$noise_pid" 2> /dev/null && width=$((parallel - 1))
batch "$width" sweep_job "${starts[@]}" || { echo "model.sh: a cold start run failed" >&2; exit 1; }

# a start that never locks counts as the whole run, which fails the row and keeps the other
# figures of the corner readable
run_us=$(calc "$run_periods / $ref_hz * 1e6")
unlocked=0
worst_us=-1
worst_retrims=nan
# codes the trim may use are 1 to 62, so the margin is the worst start's distance from either end
i1_margin=62
tally_start() {
  local out=$1 what=$2 retrims lock_us final_i1
  retrims=$(figure retrims "$out")
  lock_us=$(figure lock_us "$out")
  final_i1=$(figure final_i1 "$out")
  (( final_i1 - 1 < i1_margin )) && i1_margin=$((final_i1 - 1))
  (( 62 - final_i1 < i1_margin )) && i1_margin=$((62 - final_i1))
  if [ "$(figure locked "$out")" != 1 ] || ! [[ $lock_us =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    unlocked=$((unlocked + 1))
    lock_us=$run_us
    echo "cold start unlocked: $what, calfail $(figure calfail "$out") cause $(figure calfail_cause "$out")," \
      "i1 $final_i1"
  fi
  if awk -v a="$lock_us" -v b="$worst_us" 'BEGIN { exit !(a > b) }'; then
    worst_us=$lock_us
    worst_retrims=$retrims
    worst_start=$what
  fi
}
dead_missed=0
for entry in "${starts[@]}"; do
  read -r ndiv start_code release offset <<< "$entry"
  name=${ndiv}_${start_code}_${release}_$offset
  tally_start "$sweep_dir/cold_$name.txt" "N = $ndiv, coarse $start_code, release $release, offset $offset"
  if [ "$(figure calfail "$sweep_dir/dead_$name.txt")" != 1 ]; then
    dead_missed=$((dead_missed + 1))
    echo "dead oscillator without calfail: N = $ndiv, coarse $start_code, release $release, offset $offset"
  fi
done
echo "cold_starts = ${#starts[@]}"
echo "cold_starts_unlocked = $unlocked"
echo "dead_starts = ${#starts[@]}"
echo "dead_starts_without_calfail = $dead_missed"
report dead_calfail "$(( dead_missed == 0 ? 1 : 0 ))"

# bands at the trimmed i1, the band holding each output and its neighbours, in an order that
# keeps each overlap's two states adjacent, and the first state again for the drift
for ndiv in 31 32; do
  band=$(figure band "$dir/trimmed_band_$ndiv.txt")
  dco_run "overlap_$ndiv" "${trimmed[$ndiv]}" "$ndiv" \
    "$band:0 $((band + 1)):0 $band:255 $((band - 1)):255 $band:0"
done
settle_all
for ndiv in 31 32; do
  name=overlap_$ndiv
  band=$(figure band "$dir/trimmed_band_$ndiv.txt")
  dco_points "$name" "${trimmed[$ndiv]}" > "$dir/$name/points.txt"
  dco_drift "$name"
  "$bin/dco_fit" overlap "$dir/$name/points.txt" --coarse "$band" --target "$(calc "$ndiv * $ref_hz")" \
    > "$dir/$name/overlap.txt"
  echo "band_$ndiv = $band"
  for what in holds fine_range_mhz coarse_step_mhz drift_khz_per_ns; do
    echo "band_${ndiv}_$what = $(figure "$what" "$dir/$name/overlap.txt")"
  done
  report "overlap_$((ndiv * 120))_pct" "$(figure overlap_pct "$dir/$name/overlap.txt")"
done

# fine step from the bank's admittance at each output's frequency and amplitude
coil_h=1.52e-9
for ndiv in 31 32; do
  name=overlap_$ndiv
  tank=$(calc "$ndiv * $ref_hz")
  amplitude=$(figure amplitude_v "$dir/$name/figures.txt")
  common=$(figure common_mode_v "$dir/$name/figures.txt")
  for fine in 0 255; do
    launch "admittance_${ndiv}_$fine" benches/fine_admittance_tb.sp i1code="${trimmed[$ndiv]}" fine="$fine" \
      freq="$tank" amplitude="$amplitude" common="$common"
  done
done
settle_all
for ndiv in 31 32; do
  tank=$(calc "$ndiv * $ref_hz")
  low=$(figure capacitance_ff "$dir/admittance_${ndiv}_0/figures.txt")
  high=$(figure capacitance_ff "$dir/admittance_${ndiv}_255/figures.txt")
  # a differential tank of L and C moves by -f dC / 2C, with C = 1 / (w^2 L)
  tank_ff=$(calc "1e15 / ((2 * 3.14159265358979 * $tank) ^ 2 * $coil_h)")
  echo "fine_bank_change_ff_$ndiv = $(calc "$low - $high")"
  echo "tank_capacitance_ff_$ndiv = $tank_ff"
  report fine_step_khz "$(calc "$tank * ($low - $high) / (2 * $tank_ff) / 255 / 1e3")"
done

# the law's local gain at the calibrated codes of N = 32, for the spur's fitted line and the
# linear noise parts, with the gain schedule that the logic applies there
lock_fine=$(figure final_fine "$dir/calibration_32.txt")
lock_coarse=$(figure final_coarse "$dir/calibration_32.txt")
"$bin/dco_fit" law "$dir/law.params" --i1 "${trimmed[32]}" --coarse "$lock_coarse" \
  --fine "$((lock_fine - 10))" --fine-to "$((lock_fine + 10))" > "$dir/lock_gain.txt"
lock_kdco=$(figure average_gain_hz "$dir/lock_gain.txt")
lock_schedule=$(calc "(1 - $curvature / 16384 * ($lock_fine - $fine_ref)) ^ 2")
lock_scale=$(calc "$lock_kdco * $lock_schedule / ($tdc_step * 1e-12) / (32 * $ref_hz * $ref_hz)")
echo "lock_kdco_khz = $(calc "$lock_kdco / 1e3")"

# reference spur at the slow corner, the worst tone at half, one and two times the reference; its
# four runs side by side, since it comes last and at 2 a time it took two rounds of the pool
if [ "$corner" = ss ]; then
  SPUR_DIR=$dir/spur SPUR_PARALLEL=4 bash "$root/benches/spur.sh" "$corner" \
    "$lock_coarse" "${trimmed[32]}" "$lock_fine" "$lock_kdco" > "$dir/spur.txt" ||
    { echo "model.sh: spur bench failed" >&2; exit 1; }
  grep -v '^spur_dbc = ' "$dir/spur.txt"
  report spur_dbc "$(figure spur_dbc "$dir/spur.txt")"
fi

# phase noise figures, with the noise bench's own times under their own names
wait "$noise_pid" 2> /dev/null || true
if [ "$(cat "$noise_dir/status.txt" 2> /dev/null)" = 0 ]; then
  sed -e 's/^cpu_s = /noise_bench_cpu_s = /' -e 's/^wall_s = /noise_bench_wall_s = /' -e '/^dco_pn_1mhz_dbc = /d' \
    "$noise_dir/figures.txt"
  report dco_pn_1mhz_dbc "$(figure dco_pn_1mhz_dbc "$noise_dir/figures.txt")"
else
  echo "model.sh: the dco noise bench failed" >&2
  cat "$noise_dir/errors.txt" >&2
  report dco_pn_1mhz_dbc nan
fi

# the dco's noise as white and flicker FM through the noise bench's 1 and 10 MHz figures
pn_1=$(optional_figure dco_pn_1mhz_dbc "$noise_dir/figures.txt")
pn_10=$(optional_figure dco_pn_10mhz_dbc "$noise_dir/figures.txt")
pn_1=${pn_1:-nan} pn_10=${pn_10:-nan}
# L(f) = h / f^2 + k / f^3, so the white density of the frequency is h and its flicker k / f
flicker_fm=$(calc "(10 ^ ($pn_1 / 10) - 100 * 10 ^ ($pn_10 / 10)) / 9e-19")
white_fm=$(calc "10 ^ ($pn_1 / 10) * 1e12 - $flicker_fm * 1e-6")
echo "jitter_dco_fm_white_hz2_per_hz = $white_fm"
echo "jitter_dco_fm_flicker_hz2 = $flicker_fm"

# edge noise of the tdc start and the feedback edge from .noise at their trip points
wait "$edge_pid" 2> /dev/null || true
if [ "$(cat "$edge_dir/status.txt" 2> /dev/null)" = 0 ]; then
  sed -e 's/^cpu_s = /edge_bench_cpu_s = /' -e 's/^wall_s = /edge_bench_wall_s = /' "$edge_dir/figures.txt"
  tdc_noise=$(figure tdc_noise_ps "$edge_dir/figures.txt")
  div_noise=$(figure div_noise_ps "$edge_dir/figures.txt")
else
  echo "model.sh: the edge noise bench failed" >&2
  cat "$edge_dir/errors.txt" >&2
  tdc_noise=nan div_noise=nan
fi
for value in "$white_fm" "$flicker_fm" "$tdc_noise" "$div_noise"; do
  [[ $value =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "model.sh: a noise source could not be formed ($value)" >&2; failed=1; }
done
noise_sets=(--set dco_fm_white_hz2_per_hz="$white_fm" --set dco_fm_flicker_hz2="$flicker_fm"
  --set ref_pm_floor_rad2_per_hz="$jitter_ref_floor" --set ref_pm_flicker_rad2="$jitter_ref_flicker"
  --set tdc_noise_ps="$tdc_noise" --set div_noise_ps="$div_noise")

# Cold starts with every source on from the first period, each with a seed of its own: a start
# that does not lock is a miss of the cold-start row like any other.
noisy_dir=$dir/noisy
rm -rf "$noisy_dir"
mkdir -p "$noisy_dir"
noisy=()
index=0
for ndiv in 31 32; do
  for start_code in $(seq 0 64 511); do
    releases=(14 19 24 30)
    offsets=(0 0.25 0.5 0.75)
    noisy+=("$ndiv $start_code ${releases[index % 4]} ${offsets[(index / 4) % 4]} $((101 + index))")
    index=$((index + 1))
  done
done
noisy_job() {
  local ndiv=$1 start_code=$2 release=$3 offset=$4 seed=$5
  cold_start "$ndiv" "$start_code" "$offset" "$noisy_dir/cold_$seed.txt" --no-small-signal \
    --set div_release_cycles="$release" --set noise_seed="$seed" --set noise_start_period=0 "${noise_sets[@]}"
}
batch "$parallel" noisy_job "${noisy[@]}" || { echo "model.sh: a noisy cold start run failed" >&2; exit 1; }
noiseless_unlocked=$unlocked
for entry in "${noisy[@]}"; do
  read -r ndiv start_code release offset seed <<< "$entry"
  tally_start "$noisy_dir/cold_$seed.txt" "N = $ndiv, coarse $start_code, release $release, offset $offset, noise seed $seed"
done
echo "noisy_starts = ${#noisy[@]}"
echo "noisy_starts_unlocked = $((unlocked - noiseless_unlocked))"
echo "i1_margin_codes = $i1_margin"
echo "worst_start = $worst_start"
echo "worst_start_retrims = $worst_retrims"
report lock_us "$worst_us"

# Integrated jitter at the N = 32 trim, every source on from the first period, as the mean of
# seeded runs with its spread
jitter_values=()
jitter_job() {
  cold_start 32 "${band_code[32]}" 0 "$dir/jitter_$1.txt" --no-small-signal --set run_periods=$jitter_periods \
    --set noise_seed="$1" --set noise_start_period=0 "${noise_sets[@]}" --jitter 2> "$dir/jitter_$1.err"
}
# a seed's failure is read from its files below
read -r -a seeds <<< "$jitter_seeds"
batch "$parallel" jitter_job "${seeds[@]}" || true
# a seed that never locks has no record, so it counts as 1000 ps, which fails the row and keeps
# the other figures of the corner readable
for seed in $jitter_seeds; do
  value=$(optional_figure jitter_ps "$dir/jitter_$seed.txt")
  if [ -z "$value" ] && [ "$(optional_figure locked "$dir/jitter_$seed.txt")" = 0 ]; then
    echo "jitter run of seed $seed never locked, counted as 1000 ps"
    value=1000
  fi
  echo "jitter_seed_${seed}_ps = ${value:-nan}"
  if [ -z "$value" ]; then
    echo "model.sh: the jitter run of seed $seed gave no figure" >&2
    cat "$dir/jitter_$seed.err" >&2
    failed=1
  else
    jitter_values+=("$value")
  fi
done
read -r jitter_mean jitter_spread jitter_low jitter_high <<< "$(printf '%s\n' "${jitter_values[@]}" | awk '
  { sum += $1; square += $1 * $1; low = (NR == 1 || $1 < low) ? $1 : low; high = (NR == 1 || $1 > high) ? $1 : high }
  END { if (NR < 2) { print "nan nan nan nan"; exit }
        mean = sum / NR; printf "%.4f %.4f %.4f %.4f\n", mean, sqrt((square - NR * mean * mean) / (NR - 1)), low, high }')"
echo "jitter_seeds = ${#jitter_values[@]}"
echo "jitter_spread_ps = $jitter_spread"
echo "jitter_min_ps = $jitter_low"
echo "jitter_max_ps = $jitter_high"
report jitter_ps "$jitter_mean"

# each source's part from the linear transfer of the same loop at the lock code of N = 32, since
# a source run alone in time also moves the dither's pattern
lock_alpha=$(calc "$kp * $lock_scale")
lock_rho=$(calc "$ki * $lock_scale")
"$bin/adpll_model" --noise-parts --alpha "$lock_alpha" --rho "$lock_rho" --latency "$latency" --ref-hz "$ref_hz" \
  --ndiv 32 --tdc-step-ps "$tdc_step" --fine-step-hz "$lock_kdco" "${noise_sets[@]}" \
  --table "$dir/phase_noise_by_source.txt" > "$dir/noise_parts.txt" ||
  { echo "model.sh: the linear noise parts failed" >&2; failed=1; }
cat "$dir/noise_parts.txt"

# cpu time of this script and every run it waited for
cpu_wall

exit "$failed"
