#!/usr/bin/env bash
# Sign-off flow bench: the stock OpenROAD flow on adpll_ctrl from a clean folder, then the routed
# logic's slack at the slow and fast corners, its routing violations, cells and area, printed as
# "name = value".
# RUN_DIR overrides the build folder (build/flow).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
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
print(metrics["detailedroute__route__drc_errors"])
PY
) || { echo "flow.sh: no violation count in $logs/5_2_route.json" >&2; exit 1; }

# slack and cells of the routed logic
mkdir -p "$reports"
FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$root/flow/adpll_ctrl.sdc \
  FLOW_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FLOW_FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  FLOW_TYPICAL_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$dir/report.log" 2>&1 || {
    tail -n 20 "$dir/report.log" >&2
    echo "flow.sh: the timing report failed, see $dir/report.log" >&2
    exit 1
  }

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$dir/report.log" | tail -n 1)
  if [ -z "$value" ]; then
    echo "flow.sh: $1 missing from $dir/report.log" >&2
    exit 1
  fi
  echo "$value"
}

setup_slow=$(figure setup_slack_slow_ns)
setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns)
hold_fast=$(figure hold_slack_fast_ns)
setup_typical=$(figure setup_slack_typical_ns)
cells=$(figure cells)
area=$(figure area_um2)
core=$(figure core_area_um2)
unconstrained=$(figure unconstrained_endpoints)

worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_typical_ns = $setup_typical"
echo "unconstrained_endpoints = $unconstrained"
echo "cells = $cells"
echo "area_um2 = $area"
echo "core_area_um2 = $core"

# cpu time of every child this script waited for
times > "$dir/times.txt"
awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m");
  printf "cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$dir/times.txt"
echo "wall_s = $(( $(date +%s) - start ))"
