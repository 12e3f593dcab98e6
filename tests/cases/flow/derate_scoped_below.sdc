current_design lane_logic
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -early -net_delay 0.9800 [get_nets {u_gearbox.clk_word}]
