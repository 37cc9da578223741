#!/usr/bin/env bash
# Runs the stock flow on adpll_ctrl from synthesis to the final report.
#   flow/run.sh [TARGET...]        (default finish; WORK_HOME overrides build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${WORK_HOME:-$root/build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES=2 "${@:-finish}"
