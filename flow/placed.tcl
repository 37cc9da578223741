# Setup timing of the placed database at the slow corner, with wires estimated from placement,
# before the clock tree: the worst slack and the worst endpoint of each register family, for
# the work on the logic's depth between runs of the whole flow. It judges nothing.
#   FLOW_RESULTS=build/flow-placed/results/sky130hd/adpll_ctrl/base FLOW_SDC=flow/adpll_ctrl.sdc
#   FLOW_SLOW_LIB=... openroad -exit flow/placed.tcl
read_liberty $::env(FLOW_SLOW_LIB)
read_db $::env(FLOW_RESULTS)/3_place.odb
read_sdc $::env(FLOW_SDC)
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement

set worst [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
if {$worst eq ""} {
  puts stderr "placed.tcl: no setup path"
  exit 1
}
puts [format "setup_slack_slow_placed_ns = %.2f" [sta::time_sta_ui [$worst slack]]]

# a family is a register's name without its bit and the flow's cell type
set families {}
foreach pin [get_pins -hierarchical */D] {
  set name [get_full_name [get_cells -of_objects $pin]]
  regsub {\$_.*} $name {} name
  regsub {\\?\[[0-9]+\\?\]} $name {} name
  dict lappend families $name $pin
}
foreach name [lsort [dict keys $families]] {
  set path [lindex [find_timing_paths -to [dict get $families $name] -path_delay max \
    -sort_by_slack] 0]
  if {$path eq ""} continue
  set slack [sta::time_sta_ui [$path slack]]
  if {$slack >= 0} continue
  # the launching register's output or the input port, found from the path's start
  set start ""
  foreach pin [lreverse [[$path path] pins]] {
    set pin_name [get_full_name $pin]
    if {[regexp {/(Q|Q_N)$} $pin_name] || ([string first / $pin_name] < 0 &&
        [lsearch -exact {clk_ref fb} $pin_name] < 0)} {
      set start $pin_name
      break
    }
  }
  puts [format "family %-40s %8.2f from %s" $name $slack $start]
}

# the filter's two stages apart: from the TDC capture to the first stage's registers, and from
# those registers to the second stage's
set first [get_cells -quiet {loop_filter.integral_high_q* loop_filter.integral_low_q*
  loop_filter.proportional_high_q* loop_filter.proportional_low_q*}]
set second [get_cells -quiet {loop_filter.fine* loop_filter.integ[*}]
foreach {name from to} [list first_stage [get_cells {tdc_decode.captured*}] $first \
    second_stage $first $second] {
  if {[llength $from] == 0 || [llength $to] == 0} {
    puts stderr "placed.tcl: no registers for the $name"
    exit 1
  }
  set path [lindex [find_timing_paths -from $from -to $to -path_delay max -sort_by_slack] 0]
  if {$path eq ""} {
    puts stderr "placed.tcl: no path in the $name"
    exit 1
  }
  puts [format "%s_slack_slow_placed_ns = %.2f" $name [sta::time_sta_ui [$path slack]]]
}
