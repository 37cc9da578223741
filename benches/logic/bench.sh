#!/usr/bin/env bash
# Sign-off logic bench: the Icarus reset test and the cases of the logic closed around the loop
# model at tt. Prints failures, lol_periods and unknown_outputs as "name = value".
#   benches/logic/bench.sh [PARAMS]     (default tests/cases/model_tt.params, the model bench's tt fit)
# RUN_DIR overrides the build folder (build/logic_bench).
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
params=$(realpath "${1:-$root/tests/cases/model_tt.params}")
dir=${RUN_DIR:-$root/build/logic_bench}
mkdir -p "$dir"
start=$(date +%s)

# reset test
RUN_DIR=$dir/reset bash "$root/benches/logic/run.sh" reset > "$dir/reset.txt"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$dir/reset.txt")
if [ -z "$unknown" ]; then
  echo "bench.sh: the reset test printed no unknown_outputs" >&2
  exit 1
fi

# the two-stage filter against the filter in one stage, one period later, on seeded errors
core=()
for file in "$root"/rtl/adpll_*.sv; do
  case $(basename "$file") in adpll_cosim*) ;; *) core+=("$file") ;; esac
done
iverilog -g2012 -s compare_tb -o "$dir/compare.vvp" "$root/benches/logic/compare_tb.sv" \
  "$root/benches/logic/filter_single.sv" "${core[@]}" > "$dir/compare.build.log" 2>&1
vvp -n "$dir/compare.vvp" > "$dir/compare.txt"
compare_failures=$(sed -n 's/^compare_failures = \([0-9][0-9]*\)$/\1/p' "$dir/compare.txt")
if [ -z "$compare_failures" ]; then
  echo "bench.sh: the filter comparison printed no compare_failures" >&2
  exit 1
fi

# the model around the verilated logic
make -C "$root/model" logic-bench > "$dir/build.log" 2>&1
"$root/build/bin/logic_bench" "$params" > "$dir/cases.txt"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$dir/cases.txt")
lol_periods=$(sed -n 's/^lol_periods = \([0-9][0-9.]*\)$/\1/p' "$dir/cases.txt")
if [ -z "$failures" ]; then
  echo "bench.sh: the logic bench printed no failures figure" >&2
  exit 1
fi

sed -n 's/^case /# case /p' "$dir/cases.txt"
grep -E '^(compared|differing|periods at)' "$dir/compare.txt" | sed 's/^/# /'
echo "unknown_outputs = $unknown"
echo "compare_failures = $compare_failures"
echo "failures = $((failures + compare_failures))"
if [ -n "$lol_periods" ]; then
  echo "lol_periods = $lol_periods"
else
  echo "bench.sh: no lol_periods, the reference-stop case found no loss of lock" >&2
fi

# cpu time of every child this script waited for
times > "$dir/times.txt"
awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m");
  printf "cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$dir/times.txt"
echo "wall_s = $(( $(date +%s) - start ))"
