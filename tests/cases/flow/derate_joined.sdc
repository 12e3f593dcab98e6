current_design lane_logic
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late -cell_delay 1.2000 [get_cells {u_slow}]
