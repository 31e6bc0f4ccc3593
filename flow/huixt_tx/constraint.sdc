current_design huixt_tx

# CLOCKS
# clk_word is twice clk from the same source, so paths between them are timed as synchronous.
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name clk_word -period 5.0 [get_ports clk_word]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK UNCERTAINTY
# Setup takes the clock source's period jitter. Hold takes a margin for skew that the flow's
# extraction misses, since a same-edge check sees no source jitter.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The gearbox takes clk's word on the same clk_word edge, so the integrator must keep the skew of
# the two clocks at the pins within 0.2 ns either way. Between the clocks that skew is added to
# each check's own uncertainty above, because an inter-clock value replaces it.
foreach {from to} {clk clk_word clk_word clk} {
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -setup 0.3
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -hold 0.25
}

# PORT ELECTRICS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built (the flow
# reads this file again after clock tree synthesis). Against the ideal clock, hold repair puts delay
# cells on every clocked input, and they slow the APB read path through to prdata.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk]

# CORE CLOCK PORTS
set core_inputs [get_ports {payload[*] psel penable pwrite paddr[*] pwdata[*]}]
set core_outputs [get_ports {payload_take pden phase[*] prdata[*] pready pslverr sb_out}]
set_input_delay {*}$core_clock -max 2.0 $core_inputs
set_input_delay {*}$core_clock -min 0.1 $core_inputs
set_output_delay {*}$core_clock -max 2.0 $core_outputs
set_output_delay {*}$core_clock -min 0.0 $core_outputs

# WORD CLOCK PORTS
set word_clock [at_mean_arrival clk_word]
set word_outputs [get_ports {word[*] xt_sgn xt_mag[*]}]
set_output_delay {*}$word_clock -max 1.0 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# ASYNCHRONOUS INPUTS
# Reset and the sideband enter through two-flop synchronisers, so they keep a bound and no hold check.
set async_inputs [get_ports {rst_n sb_in}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
