# worst slack at each corner on the extracted routing, and the standard cells without fillers
proc worst_slack {side corner args} {
  set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack {*}$args]
  if {![llength $paths]} { return "" }
  return [format %.4f [sta::time_sta_ui [[lindex $paths 0] slack]]]
}

set report [open $::env(REPORTS_DIR)/6_lane_figures.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report "$corner $check"
    foreach {class from_to} [list all {} \
                               inputs [list -from [all_inputs]] \
                               outputs [list -to [all_outputs]] \
                               registers [list -from [all_registers] -to [all_registers]]] {
      set slack [worst_slack $side $corner {*}$from_to]
      if {$slack ne ""} { puts $report "  $class $slack" }
    }
  }
}

set count 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr count
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts $report "cells"
puts $report "  count $count"
puts $report [format "  area_um2 %.1f" $area]
close $report
