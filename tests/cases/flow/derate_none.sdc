current_design huixt_tx
create_clock -name clk -period 10.0000 [get_ports {clk}]
