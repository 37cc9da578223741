set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# the typical corner is printed for reference and judged by nothing
define_corners slow fast typical
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_liberty -corner typical $::env(FLOW_TYPICAL_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst path of each check
foreach corner {slow fast typical} {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $side -sort_by_slack] 0]
    if {$path eq ""} {
      puts stderr "report.tcl: no $check path at the $corner corner"
      exit 1
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $corner [sta::time_sta_ui [$path slack]]]
    report_checks -corner $corner -path_delay $side -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $reports/worst_${check}_${corner}.txt
  }
}

# tdc word into its capture flops
foreach corner {slow fast} {
  set path [lindex [find_timing_paths -corner $corner -path_delay min -sort_by_slack \
    -from [get_ports {tdc_q[*]}]] 0]
  if {$path eq ""} {
    puts stderr "report.tcl: no hold path from tdc_q at the $corner corner"
    exit 1
  }
  puts [format "tdc_hold_slack_%s_ns = %.3f" $corner [sta::time_sta_ui [$path slack]]]
  report_checks -corner $corner -path_delay min -from [get_ports {tdc_q[*]}] \
    -group_path_count 38 -endpoint_path_count 1 -format end -digits 3 \
    > $reports/tdc_hold_${corner}.txt
}

# power
# OpenSTA's default activity (0.1 of the clock on every input), not a workload
foreach corner {slow fast typical} {
  report_power -corner $corner -digits 6 > $reports/power_${corner}.txt
  set file [open $reports/power_${corner}.txt]
  set text [read $file]
  close $file
  if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
    puts stderr "report.tcl: no total in $reports/power_${corner}.txt"
    exit 1
  }
  puts [format "power_%s_mw = %.3f" $corner [expr {$total * 1e3}]]
}

# constraint coverage
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
  -multiple_clock -loops -generated_clocks > $reports/check_setup.txt
set file [open $reports/check_setup.txt]
set text [read $file]
close $file
if {![regexp {(\d+) unconstrained endpoint} $text -> unconstrained]} {
  if {[string match -nocase *unconstrained* $text]} {
    puts stderr "report.tcl: unread unconstrained count in $reports/check_setup.txt"
    exit 1
  }
  set unconstrained 0
}
puts "unconstrained_endpoints = $unconstrained"

# cells and area
# taps, fill, decaps and antenna diodes are left out
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [string match *__decap_* [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [[ord::get_db_block] getCoreArea]
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
exit 0
