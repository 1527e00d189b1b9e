# one corner a session: its Liberty, the routed netlist and its parasitics
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
  if {![file readable $::env($name)]} {
    error "missing $::env($name)"
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design budlow_seq
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set early 0.95
set late 1.05
set_timing_derate -early $early
set_timing_derate -late $late

# endpoints that no clock reaches
set unconstrained 0
foreach pin [sta::endpoints] {
  if {[get_property $pin slack_max] eq "INF" || [get_property $pin slack_min] eq "INF"} {
    incr unconstrained
  }
}

proc nanoseconds {seconds} {
  if {abs($seconds) > 1.0} {
    error "no path is timed"
  }
  return [format %.4f [expr {$seconds * 1e9}]]
}

# worst paths beside the report, for reading
set paths "[file rootname $::env(FLOW_REPORT)]_paths.rpt"
report_checks -path_delay max -group_path_count 3 -digits 3 > $paths
report_checks -path_delay min -group_path_count 3 -digits 3 >> $paths

# the fanout count crashes sta until a check report has set up the limits, so the report comes first
report_check_types -max_slew -max_capacitance -max_fanout >> $paths

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $report "derate early $early late $late"
puts $report ""
puts $report "section setup"
puts $report "worst_slack_ns [nanoseconds [sta::worst_slack_cmd max]]"
puts $report "violating_endpoints [sta::endpoint_violation_count max]"
puts $report ""
puts $report "section hold"
puts $report "worst_slack_ns [nanoseconds [sta::worst_slack_cmd min]]"
puts $report "violating_endpoints [sta::endpoint_violation_count min]"
puts $report ""
puts $report "section checks"
puts $report "endpoints [sta::endpoint_count]"
puts $report "unconstrained_endpoints $unconstrained"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
puts $report ""
puts $report "end"
close $report
