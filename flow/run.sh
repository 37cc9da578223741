#!/usr/bin/env bash
# Runs the stock flow on adpll_ctrl, by default from synthesis to the final report.
#   flow/run.sh [TARGET or NAME=VALUE ...]      (WORK_HOME overrides build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/pool.sh"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${WORK_HOME:-$root/build/flow}
threads=2
mkdir -p "$work"

# the flow holds one simulator slot for each of its threads, so that beside the benches the
# load stays within the cores
pool_run_wide "$threads" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$threads" "${@:-finish}"
