#!/usr/bin/env bash
# Runs one ngspice deck at one corner in a folder of its own.
#   benches/run.sh DECK [CORNER] [NAME=VALUE ...]
# The deck includes header.spice, cells.spice and top.spice, which are written
# beside it. Under signoff the header and every cell come from SIGNOFF_HEADER and
# SIGNOFF_NETLIST; elsewhere they are made here from the kit and cells/.
# RUN_DIR overrides the folder, VDD and TEMP override the corner's values, and SEED=N draws
# mismatch sample N from the kit's own mismatch models.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/pool.sh"
deck=$1
corner=${2:-${SIGNOFF_CORNER:-tt}}
shift $(( $# >= 2 ? 2 : 1 ))
name=$(basename "$deck" .sp)
dir=${RUN_DIR:-$root/build/run/$name-$corner}
mkdir -p "$dir"

case $corner in
  tt) process=tt; vdd=1.8;  temp=27;  rescap=res_typical__cap_typical ;;
  ss) process=ss; vdd=1.71; temp=125; rescap=res_high__cap_high ;;
  ff) process=ff; vdd=1.89; temp=-40; rescap=res_low__cap_low ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac
vdd=${VDD:-$vdd}
temp=${TEMP:-$temp}

if [ -n "${SIGNOFF_HEADER:-}" ]; then
  [ "$SIGNOFF_HEADER" -ef "$dir/header.spice" ] || cp "$SIGNOFF_HEADER" "$dir/header.spice"
else
  kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
  mismatch=0
  [ -z "${SEED:-}" ] || mismatch=1
  {
    echo "* $corner"
    echo ".param MC_MM_SWITCH=$mismatch"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    echo ".include $kit/continuous/parameters_fet_$process.spice"
    case $rescap in
      res_high*) echo ".include $kit/continuous/parameters_res_high.spice"
                 echo ".include $kit/continuous/parameters_cap_high.spice" ;;
      res_low*)  echo ".include $kit/continuous/parameters_res_low.spice"
                 echo ".include $kit/continuous/parameters_cap_low.spice" ;;
      *)         echo ".include $kit/continuous/parameters_res_nom.spice"
                 echo ".include $kit/continuous/parameters_cap_nom.spice" ;;
    esac
    for part in global fet bjt diodes resistors capacitors; do
      echo ".include $kit/continuous/models_$part.spice"
    done
    echo ".include $kit/corners/$process.spice"
    echo ".include $kit/corners/$process/specialized_cells.spice"
    echo ".include $kit/rescap/$rescap.spice"
    echo ".include $kit/rescap/${rescap}__lin.spice"
    echo ".option seed=${SEED:-1}"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
  } > "$dir/header.spice"
fi

if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  # every cell comes as signoff gives it, extracted once drawn, so each bench lists them all.
  # The copy is made aside, because signoff's own netlist may be this very file.
  cp "$SIGNOFF_NETLIST" "$dir/cells.spice.new"
  mv "$dir/cells.spice.new" "$dir/cells.spice"
else
  cat /dev/null "$root"/cells/*.sp > "$dir/cells.spice" 2>/dev/null || true
fi
cat /dev/null "$root"/top/*.sp > "$dir/top.spice" 2>/dev/null || : > "$dir/top.spice"

: > "$dir/params.spice"
for assignment in "$@"; do
  echo ".param $assignment" >> "$dir/params.spice"
done

if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
    "set ngbehavior=hsa" "setcs sourcepath = ( \$sourcepath '$root' )" > "$dir/.spiceinit"
  export SPICE_USERINIT_DIR=$dir
fi

cp "$root/$deck" "$dir/deck.sp" 2>/dev/null || cp "$deck" "$dir/deck.sp"
cd "$dir"
pool_run ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
# The varactor model's log(cosh()) overflows during gmin stepping at some corners. That error
# is passed over once a gmin stepping has found the operating point.
errors='^(error|.*fatal)|could not find|simulation interrupted|no such'
if grep -Eq '^Note: (True|Dynamic) gmin stepping completed' run.log; then
  problems=$(grep -Ei "$errors" run.log | grep -v 'out of range for cosh' || true)
else
  problems=$(grep -Ei "$errors" run.log || true)
fi
if [ -n "$problems" ]; then
  head -5 <<< "$problems" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log || true
