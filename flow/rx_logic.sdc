current_design rx_logic
source [file join [file dirname $::env(ALAVEK_SDC)] budget.tcl]

# clocks
create_clock -name refclk -period 20.0 [get_ports refclk]
create_clock -name clk_core -period 4.0 [get_ports clk_core]
create_clock -name clk_word -period 8.0 [get_ports clk_word]
for {set lane 0} {$lane < 17} {incr lane} {
  create_clock -name lane_clk_$lane -period 4.0 [get_ports "lane_clk\[$lane\]"]
}

# The dlyring testbench gives ringout 71.1 MHz (14.06 ns) at ff and code 0, its fastest
# on the schematic; the counter is timed at 12 ns to leave 15% for the drawn ring.
create_clock -name ring_clk -period 12.0 [get_ports ring_clk]
set_clock_uncertainty 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# clock domains
# clk_core and clk_word leave the same reference rxdiv with rising edges together and
# are timed as one domain. Every other crossing goes through a synchroniser, a
# handshake bus or a lane fifo, so the domains are asynchronous groups.
set lane_groups {}
for {set lane 0} {$lane < 17} {incr lane} {
  lappend lane_groups -group [get_clocks lane_clk_$lane]
}
set_clock_groups -asynchronous \
  -group [get_clocks refclk] \
  -group [get_clocks {clk_core clk_word}] \
  -group [get_clocks ring_clk] \
  {*}$lane_groups

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# analog ports
# lane_q is launched by each lane's rxdemux on its lane clock, lane_div_rst_n is
# captured by the lane rxdivs, and the codes and ring_en are taken by the dly and
# dlyring cells in the lanes beside this block, so each gets 30% of its period.
for {set lane 0} {$lane < 17} {incr lane} {
  set first [expr {8 * $lane}]
  set bits {}
  for {set bit $first} {$bit < $first + 8} {incr bit} {
    lappend bits "lane_q\[$bit\]"
  }
  budget_inputs lane_clk_$lane 0.3 [get_ports $bits]
}
budget_outputs clk_core 0.3 [get_ports {lane_div_rst_n[*]}]
budget_outputs clk_word 0.3 [get_ports {lane_code[*]}]
budget_outputs refclk 0.3 [get_ports {ring_en ring_code[*]}]

# logic ports
# the management path, the payload sink and the register bus are logic across the
# chiplet and get 40% of their period
budget_inputs clk_word 0.4 [get_ports host_ack]
budget_outputs clk_word 0.4 [get_ports {host_req host_addr[*] host_wdata[*] payload[*] payload_valid link_up}]
budget_inputs refclk 0.4 [get_ports {addr[*] wdata[*] we re}]
budget_outputs refclk 0.4 [get_ports {rdata[*]}]

# por_n is asserted asynchronously and released through each domain's reset synchroniser
set_false_path -from [get_ports por_n]
