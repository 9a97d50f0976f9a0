# mean clock arrival at a clock's rising-edge registers, in ns; 0 before the tree
proc clock_arrival {clock side} {
  if {![info exists ::clock_tree_built] || !$::clock_tree_built} {
    return 0.0
  }
  sta::worst_slack_cmd max
  set total 0.0
  set count 0
  foreach pin [all_registers -rise_clock $clock -clock_pins] {
    set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise $side]
    if {$path eq "NULL"} {
      continue
    }
    set total [expr {$total + [$path arrival]}]
    incr count
  }
  if {!$count} {
    error "clock $clock reaches no register"
  }
  return [sta::time_sta_ui [expr {$total / $count}]]
}

# port budgets as shares of the period, counted from the registers' mean clock arrival
proc budget_inputs {clock share ports} {
  set period [get_property [get_clocks $clock] period]
  set late [expr {$share * $period + [clock_arrival $clock max]}]
  set early [clock_arrival $clock min]
  set_input_delay -clock $clock -max $late $ports
  set_input_delay -clock $clock -min $early $ports
}

proc budget_outputs {clock share ports} {
  set period [get_property [get_clocks $clock] period]
  set late [expr {$share * $period - [clock_arrival $clock max]}]
  set early [expr {-[clock_arrival $clock min]}]
  set_output_delay -clock $clock -max $late $ports
  set_output_delay -clock $clock -min $early $ports
}
