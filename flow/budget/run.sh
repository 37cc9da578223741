#!/usr/bin/env bash
# Maps lean_stage.sv as the stock flow's synthesis does (Kogge-Stone carry map, the flow's ABC
# speed script with its delay target and don't-use list, tt Liberty) and times it alone at the
# slow corner with the flow's derate and uncertainty and no wires. Prints the worst setup slack.
#   bash flow/budget/run.sh      (into build/budget)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/flow/budget
dir=$root/build/budget
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$dir"
cd "$dir"
tt=$FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
ss=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
dont_use=""
for cell in $(grep -o 'sky130_fd_sc_hd__lpflow_[a-z_0-9]*' "$tt" | sort -u) \
  sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8; do
  dont_use="$dont_use -dont_use $cell"
done
yosys -q -p "read_slang $here/lean_stage.sv --top lean_stage; \
  synth -flatten -top lean_stage -extra-map $FLOW_HOME/platforms/common/lcu_kogge_stone.v; \
  dfflibmap -liberty $tt; abc -script $FLOW_HOME/scripts/abc_speed.script -liberty $tt $dont_use -D 8.333; \
  opt_clean; write_verilog -noattr lean_stage.v" > synth.log 2>&1
cat > sta.tcl <<TCL
read_liberty $ss
read_verilog lean_stage.v
link_design lean_stage
create_clock -name clk_ref -period 8.333 [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
report_checks -path_delay max -to [all_registers -data_pins] -digits 2
set path [lindex [find_timing_paths -path_delay max -to [all_registers -data_pins]] 0]
puts [format "lean_stage_slack_slow_ns = %.2f" [sta::time_sta_ui [\$path slack]]]
TCL
sta -no_init -no_splash -exit sta.tcl > sta.log 2>&1
grep '^lean_stage_slack_slow_ns = ' sta.log || { echo "run.sh: no slack in $dir/sta.log" >&2; exit 1; }
