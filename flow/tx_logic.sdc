current_design tx_logic
source [file join [file dirname $::env(ALAVEK_SDC)] budget.tcl]

# clocks
# Both come from the host's clock divider with rising edges together, so the word to
# ser gearbox path is timed as a synchronous half-word path.
create_clock -name clk_word -period 8.0 [get_ports clk_word]
create_clock -name clk_ser -period 4.0 [get_ports clk_ser]
set_clock_uncertainty 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# host ports
# payload and the register bus come from host logic across the chiplet, so they get
# 40% of the word period; ser_data is captured by txser's input latches in the lane
# next to this block and gets 30% of the ser period.
budget_inputs clk_word 0.4 [get_ports {payload[*] addr[*] wdata[*] we re}]
budget_outputs clk_word 0.4 [get_ports {rdata[*]}]
budget_outputs clk_ser 0.3 [get_ports {ser_data[*]}]

# rst_n is asserted asynchronously and released through each domain's reset synchroniser
set_false_path -from [get_ports rst_n]
