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
set_clock_uncertainty -rise_from [get_clocks {clk}] -rise_to [get_clocks {clk_word}]  -hold 0.2500
set_clock_uncertainty -rise_from [get_clocks {clk}] -rise_to [get_clocks {clk_word}]  -setup 0.3000
set_clock_uncertainty -rise_from [get_clocks {clk}] -fall_to [get_clocks {clk_word}]  -hold 0.2500
set_clock_uncertainty -rise_from [get_clocks {clk}] -fall_to [get_clocks {clk_word}]  -setup 0.3000
set_clock_uncertainty -fall_from [get_clocks {clk}] -rise_to [get_clocks {clk_word}]  -hold 0.2500
set_clock_uncertainty -fall_from [get_clocks {clk}] -rise_to [get_clocks {clk_word}]  -setup 0.2000
set_clock_uncertainty -fall_from [get_clocks {clk}] -fall_to [get_clocks {clk_word}]  -hold 0.2500
set_clock_uncertainty -fall_from [get_clocks {clk}] -fall_to [get_clocks {clk_word}]  -setup 0.3000
set_clock_uncertainty -rise_from [get_clocks {clk_word}] -rise_to [get_clocks {clk}]  -hold 0.1500
set_clock_uncertainty -rise_from [get_clocks {clk_word}] -rise_to [get_clocks {clk}]  -setup 0.3000
set_clock_uncertainty -rise_from [get_clocks {clk_word}] -fall_to [get_clocks {clk}]  -hold 0.2500
set_clock_uncertainty -rise_from [get_clocks {clk_word}] -fall_to [get_clocks {clk}]  -setup 0.3000
set_clock_uncertainty -fall_from [get_clocks {clk_word}] -rise_to [get_clocks {clk}]  -hold 0.2500
set_clock_uncertainty -fall_from [get_clocks {clk_word}] -rise_to [get_clocks {clk}]  -setup 0.3000
set_clock_uncertainty -fall_from [get_clocks {clk_word}] -fall_to [get_clocks {clk}]  -hold 0.2500
set_clock_uncertainty -fall_from [get_clocks {clk_word}] -fall_to [get_clocks {clk}]  -setup 0.3000
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
