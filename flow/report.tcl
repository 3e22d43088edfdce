# worst setup and hold slack at each corner, and the derate measured on the worst register paths
# path ends are freed by the next search, so only their numbers leave this procedure
proc worst_end { delay corner args } {
  set worst {}
  foreach end [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1 {*}$args] {
    set slack [$end slack]
    if { $worst eq {} || $slack < [lindex $worst 0] } {
      set worst [list $slack [$end data_arrival_time]]
    }
  }
  if { $worst eq {} } {
    error "no $delay path at corner $corner"
  }
  return $worst
}

set report [open $::env(REPORTS_DIR)/sequencer_timing.rpt w]
foreach corner $::env(CORNERS) {
  set setup [lindex [worst_end max $corner] 0]
  set hold [lindex [worst_end min $corner] 0]
  puts $report [format "corner %s setup_slack %s hold_slack %s" $corner \
    [sta::format_time $setup 4] [sta::format_time $hold 4]]
}

# the same register paths timed again with the derates removed
proc register_arrivals {} {
  set registers [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  set late [lindex [worst_end max [lindex $::env(CORNERS) 0] {*}$registers] 1]
  set early [lindex [worst_end min [lindex $::env(CORNERS) end] {*}$registers] 1]
  return [list $late $early]
}

lassign [register_arrivals] late early
unset_timing_derate
lassign [register_arrivals] plain_late plain_early
puts $report [format "derate late %.4f early %.4f" [expr { $late / $plain_late }] [expr { $early / $plain_early }]]
close $report
