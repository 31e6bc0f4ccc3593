current_design huixt_rx

# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name wclk -period 5.0 [get_ports wclk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK UNCERTAINTY
# Setup takes the clock source's period jitter. Hold takes a margin for skew that the flow's
# extraction misses, since a same-edge check sees no source jitter.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORT ELECTRICS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built (the flow
# reads this file again after clock tree synthesis). Against the ideal clock, hold repair puts delay
# cells on every clocked input, and they slow the APB read path through to prdata.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk]

# CORE CLOCK PORTS
set core_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set core_outputs [get_ports {rx_word[*] rx_valid vref_code[*] trim0[*] trim1[*] cal0 cal1 ready error sb_out prdata[*] pready pslverr}]
set_input_delay {*}$core_clock -max 2.0 $core_inputs
set_input_delay {*}$core_clock -min 0.1 $core_inputs
set_output_delay {*}$core_clock -max 2.0 $core_outputs
set_output_delay {*}$core_clock -min 0.0 $core_outputs

# WORD CLOCK PORTS
# rx_des launches DOUT on its own WCLK edge, so din counts from the wclk pin and never from the
# tree. Its minimum of 0 leaves rx_des's own delay (67 to 145 ps) as margin, and hold repair pads
# the rest. No reference pin is given in either read of this file: OpenSTA can't replace an input
# delay that had one.
set_input_delay -clock wclk -max 1.0 [get_ports {din[*]}]
set_input_delay -clock wclk -min 0.0 [get_ports {din[*]}]

# WORD TO CORE CROSSING
# wclk and clk are unrelated. The gray-coded FIFO's pointers and its memory cross with a bound of
# one word clock period and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks wclk]

# ASYNCHRONOUS INPUTS
# Reset and the sideband enter through two-flop synchronisers, so they keep a bound and no hold check.
set async_inputs [get_ports {rst_n sb_in}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
