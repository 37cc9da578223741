#!/usr/bin/env bash
# Runs the logic checks and prints their figures as "name = value".
#   benches/logic/run.sh [reset]     (reset: the Icarus reset test alone)
# RUN_DIR overrides the build folder (build/logic).
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/pool.sh"
here=$root/benches/logic
dir=${RUN_DIR:-$root/build/logic}
mkdir -p "$dir"
cd "$dir"
rm -f ./*.vvp ./*.log

core=()
for file in "$root"/rtl/adpll_*.sv; do
  case $(basename "$file") in
    adpll_cosim*) ;;
    *) core+=("$file") ;;
  esac
done

figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9.]*\)$/\1/p" "$2" | tail -n 1)
  if [ -z "$value" ]; then
    echo "run.sh: $1 missing from $2" >&2
    exit 1
  fi
  echo "$value"
}

# icarus benches
benches="reset_tb filter_tb loop_tb compare_tb"
[ "${1:-}" = reset ] && benches=reset_tb
for bench in $benches; do
  iverilog -g2012 -I "$here" -s "$bench" -o "$bench.vvp" "$here/$bench.sv" "$here/filter_single.sv" "${core[@]}" > "$bench.build.log" 2>&1
  vvp -n "$bench.vvp" > "$bench.log" 2>&1
done
unknown=$(figure unknown_outputs reset_tb.log)
if [ "${1:-}" = reset ]; then
  echo "unknown_outputs = $unknown"
  exit 0
fi
filter_failures=$(figure failures filter_tb.log)
loop_failures=$(figure failures loop_tb.log)
compare_failures=$(figure compare_failures compare_tb.log)

# the cosim wrapper in ngspice, with the split ports that ivlng needs, in manual mode so that
# a saturated tdc gives slips and the slip limit rather than a band search
iverilog -g2012 -s adpll_cosim_ivl -o adpll.vvp -Padpll_cosim_ivl.PRESET_CTRL=4 \
  "$root/rtl/adpll_cosim_ivl.sv" "$root/rtl/adpll_cosim.sv" "${core[@]}" > cosim.build.log 2>&1
pool_run ngspice -b "$here/cosim_tb.cir" > cosim_tb.log 2>&1
cosim_failures=$(figure cosim_failures cosim_tb.log)

# lint and synthesis
lint_warnings=0
if ! verilator --lint-only -Wall --top-module adpll_ctrl "${core[@]}" > lint.log 2>&1; then
  lint_warnings=$(grep -c '^%Warning' lint.log || true)
  [ "$lint_warnings" -gt 0 ] || lint_warnings=1
fi
yosys -p "read_slang ${core[*]} --top adpll_ctrl; synth -top adpll_ctrl; stat" > synth.log 2>&1
latches=$(grep -cE 'Latch inferred|\$_DLATCH' synth.log || true)

echo "unknown_outputs = $unknown"
echo "failures = $((filter_failures + loop_failures + compare_failures + cosim_failures))"
echo "filter_failures = $filter_failures"
echo "loop_failures = $loop_failures"
echo "compare_failures = $compare_failures"
echo "cosim_failures = $cosim_failures"
echo "lint_warnings = $lint_warnings"
echo "latches = $latches"
grep -h -E '^(compared|differing|periods at|n = |phase step|self-test|half-period|reference stopped|relock|dead)' loop_tb.log compare_tb.log | sed 's/^/# /'

# make test stops on any failed check, lint warning or latch
[ $((filter_failures + loop_failures + compare_failures + cosim_failures + lint_warnings + latches)) -eq 0 ]
