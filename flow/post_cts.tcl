# port budgets and repair on the built tree
if {![info exists ::env(ALAVEK_SDC)]} {
  error "ALAVEK_SDC is not set"
}
set ::clock_tree_built 1
source $::env(ALAVEK_SDC)
estimate_parasitics -placement
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
