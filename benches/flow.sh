#!/usr/bin/env bash
# Sign-off flow bench: the stock OpenROAD flow on adpll_ctrl from a clean folder, then the routed
# logic's slack at the slow and fast corners, its routing violations, power, cells and area,
# printed as "name = value".
# RUN_DIR overrides the build folder (build/flow).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/pool.sh"
dir=${RUN_DIR:-$root/build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

rm -rf "$dir"
mkdir -p "$dir"
results=$dir/results/sky130hd/adpll_ctrl/base
logs=$dir/logs/sky130hd/adpll_ctrl/base
reports=$dir/reports/sky130hd/adpll_ctrl/base

# synthesis to the final report
if ! WORK_HOME=$dir bash "$root/flow/run.sh" > "$dir/flow.log" 2>&1; then
  tail -n 20 "$dir/flow.log" >&2
  echo "flow.sh: the flow failed, see $dir/flow.log" >&2
  exit 1
fi

# violations left by the detailed router
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "flow.sh: no violation count in $logs/5_2_route.json" >&2; exit 1; }

# routed timing, power, cells and area
mkdir -p "$reports"
if ! FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$root/flow/adpll_ctrl.sdc \
  FLOW_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FLOW_FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  FLOW_TYPICAL_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  pool_run openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
  > "$dir/report.log" 2>&1; then
  tail -n 20 "$dir/report.log" >&2
  echo "flow.sh: the timing report failed, see $dir/report.log" >&2
  exit 1
fi

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$dir/report.log" | tail -n 1)
  if [ -z "$value" ]; then
    echo "flow.sh: $1 missing from $dir/report.log" >&2
    exit 1
  fi
  echo "$value"
}

names="setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
  setup_slack_typical_ns hold_slack_typical_ns tdc_hold_slack_slow_ns tdc_hold_slack_fast_ns
  power_slow_mw power_fast_mw power_typical_mw unconstrained_endpoints cells area_um2
  core_area_um2"
declare -A value
for name in $names; do
  value[$name]=$(figure "$name")
done

worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

echo "setup_slack_ns = $(worst "${value[setup_slack_slow_ns]}" "${value[setup_slack_fast_ns]}")"
echo "hold_slack_ns = $(worst "${value[hold_slack_slow_ns]}" "${value[hold_slack_fast_ns]}")"
echo "route_violations = $violations"
for name in $names; do
  echo "$name = ${value[$name]}"
done

# cpu time of every child this script waited for
times > "$dir/times.txt"
awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m");
  printf "cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$dir/times.txt"
echo "wall_s = $(( $(date +%s) - start ))"
