# worst setup and hold slack at each corner, and the derate measured on the worst register paths
# path ends are freed by the next search, so only their numbers and pin names leave this procedure
proc worst_end { delay corner args } {
  set worst {}
  foreach end [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1 {*}$args] {
    set slack [$end slack]
    if { $worst eq {} || $slack < [lindex $worst 0] } {
      set worst [list $slack [$end data_arrival_time] {*}[launch_and_capture [$end path]]]
    }
  }
  if { $worst eq {} } {
    error "no $delay path at corner $corner"
  }
  return $worst
}

# the launching clock pin and the data pin of a path, whose pins run back from its end through the clock tree
proc launch_and_capture { path } {
  set names [lmap pin [$path pins] { get_full_name $pin }]
  set clock_pins [lmap pin [all_registers -clock_pins] { get_full_name $pin }]
  foreach name $names {
    if { $name in $clock_pins } {
      return [list $name [lindex $names 0]]
    }
  }
  return [list {} [lindex $names 0]]
}

set report [open $::env(REPORTS_DIR)/sequencer_timing.rpt w]
foreach corner $::env(CORNERS) {
  set setup [lindex [worst_end max $corner] 0]
  set hold [lindex [worst_end min $corner] 0]
  puts $report [format "corner %s setup_slack %s hold_slack %s" $corner \
    [sta::format_time $setup 4] [sta::format_time $hold 4]]
}

# the worst register paths, timed again between the same pins with the derates removed, because without
# them another path can be the worst
set registers [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
set slow [lindex $::env(CORNERS) 0]
set fast [lindex $::env(CORNERS) end]
lassign [worst_end max $slow {*}$registers] - late late_from late_to
lassign [worst_end min $fast {*}$registers] - early early_from early_to
unset_timing_derate
set plain_late [lindex [worst_end max $slow -from [get_pins $late_from] -to [get_pins $late_to]] 1]
set plain_early [lindex [worst_end min $fast -from [get_pins $early_from] -to [get_pins $early_to]] 1]
puts $report [format "derate late %.4f early %.4f" [expr { $late / $plain_late }] [expr { $early / $plain_early }]]
close $report
