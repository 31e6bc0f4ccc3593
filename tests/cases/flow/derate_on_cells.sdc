current_design huixt_tx
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late [get_cells {u_fifo/mem_reg}] 1.1000
