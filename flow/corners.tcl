# slow and fast timing, each on its own rc
# The flow's final report times every corner on the nominal rules; here the slow
# corner takes the maximum rules and the fast one the minimum, as sign-off does.
foreach {corner rules} [list slow $::env(RCX_SLOW_RULES) fast $::env(RCX_FAST_RULES)] {
  extract_parasitics -ext_model_file $rules
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}

# budgets on the final tree
set ::clock_tree_built 1
source $::env(ALAVEK_SDC)

# constraints as applied, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corners.sdc

# worst path of each clock group
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $side -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -fields {fanout} -digits 6 >> $report
  }
}
