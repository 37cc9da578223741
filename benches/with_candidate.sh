#!/usr/bin/env bash
# Runs a bench with a candidate cell in place of the cell of the same name, outside sign-off.
#   benches/with_candidate.sh CANDIDATE_FILE COMMAND [ARGUMENT ...]
# The candidate defines the same subcircuit name as the cell it replaces (its first .subckt
# line names it). Every other cell comes from cells/, and the bench reads the netlist through
# SIGNOFF_NETLIST, as benches/run.sh does under sign-off. Example:
#   benches/with_candidate.sh cells/candidate/dco_fine_bridge.sp bash benches/model.sh tt
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
candidate=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
shift
cell=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$candidate")
[ -n "$cell" ] && [ -f "$root/cells/$cell.sp" ] || { echo "with_candidate.sh: no cell for $candidate" >&2; exit 2; }
netlist=$(mktemp "${TMPDIR:-/tmp}/candidate.XXXXXX.sp")
trap 'rm -f "$netlist"' EXIT
for file in "$root"/cells/*.sp; do
  if [ "$file" = "$root/cells/$cell.sp" ]; then cat "$candidate"; else cat "$file"; fi
done > "$netlist"
SIGNOFF_NETLIST=$netlist "$@"
