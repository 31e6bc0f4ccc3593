###############################################################################
# Created by write_sdc
###############################################################################
current_design huixt_tx
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name clk_word -period 5.0000 [get_ports {clk_word}]
set_clock_uncertainty -setup 0.1000 clk_word
set_clock_uncertainty -hold 0.0500 clk_word
set_propagated_clock [get_clocks {clk_word}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
