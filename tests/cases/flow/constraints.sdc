###############################################################################
# Created by write_sdc
###############################################################################
current_design tx_logic
###############################################################################
# Timing Constraints
create_clock -name clk_word -period 8.0000 [get_ports {clk_word}]
create_clock -name clk_ser -period 4.0000 [get_ports {clk_ser}]
set_propagated_clock [get_clocks {clk_word}]
set_input_delay 0.4047 -clock [get_clocks {clk_word}] -min -add_delay [get_ports {addr[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
