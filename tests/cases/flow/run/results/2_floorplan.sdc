current_design lane_logic
create_clock -name clk_2g -period 500.0000 [get_ports {clk_2g}]
set_timing_derate -early -cell_delay 0.9700
set_timing_derate -early -net_delay 0.9400
set_timing_derate -late -cell_delay 1.0600
set_timing_derate -late -net_delay 1.0800
