current_design lane_logic

# CLOCKS
create_clock -name clk_2g -period 500 [get_ports clk_2g]

# The lane_load figures are taken from the clk_2g edge at this port, so no source latency is
# added in front of it.
set_clock_latency -source 0 [get_clocks clk_2g]
set_clock_uncertainty 10 [get_clocks clk_2g]

# The word clock is declared on the buffer after the divider, never on the divider flop itself.
create_generated_clock -name clk_word -source [get_ports clk_2g] -divide_by 4 \
    [get_pins u_gearbox.u_word_clock/Y]
set_clock_uncertainty 10 [get_clocks clk_word]

# The lane drives clk_2g from a BUFx4_ASAP7_75t_L loaded with about 20 fF. Its output transition
# there is 66 ps in the kit's slow library and 31 ps in the fast one.
set_input_transition -max 66 [get_ports clk_2g]
set_input_transition -min 31 [get_ports clk_2g]

# CLOCK CROSSINGS
# clk_word lags clk_2g by its divider and its own tree, about 430 ps at the slow corner, so
# single-cycle checks on the crossings would be false misses. The word registers and the
# register file's copies change only on the clk_2g rise at the divider's wrap, a whole
# nanosecond either side of the clk_word rise that takes them, and the logic testbench asserts
# this. The same holds for the release of the word clock's reset, because the divider leaves
# reset with it and clk_word first rises two clk_2g cycles later. word_running is the only clk_word register that clk_2g logic takes, and it is used only
# on that same rise. Any other crossing is timed as a single cycle.
set word_registers [get_cells {u_gearbox.data_word[* u_gearbox.err_word[*}]
set register_copies [get_cells {u_regs.start$* u_regs.load[* u_regs.load_values[* u_regs.prbs31$* \
    u_regs.mission_request$* u_regs.ctle_setting[* u_regs.range_low[* u_regs.range_high[* \
    u_regs.kp_lock_shift[* u_regs.kp_acquire_shift[* u_regs.ki_shift[* u_regs.dlev_shift[* \
    u_regs.lock_bound[* u_regs.dlev_zero[*}]
set word_release [get_cells u_reset.rst_sync_n$*]
set word_crossing [concat $word_registers $register_copies $word_release]
set_multicycle_path -setup -start 2 -from $word_crossing -to [get_clocks clk_word]
set_multicycle_path -hold -start 3 -from $word_crossing -to [get_clocks clk_word]
set word_running [get_cells word_running$*]
set_multicycle_path -setup -end 2 -from $word_running -to [get_clocks clk_2g]
set_multicycle_path -hold -end 1 -from $word_running -to [get_clocks clk_2g]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# LANE INPUTS
# Least and greatest delay from the clk_2g fall to any data or err change in the lane_load bench,
# over the four corners at both wire loads (60.30 ps at ff_cold, 121.33 ps at ss_hot with the
# wire doubled). The lane's high phase runs up to 2.26 ps past the 250 ps of this clock, so the
# greatest delay carries that too.
set lane_inputs [get_ports {data[*] err[*]}]
set_input_delay -clock clk_2g -clock_fall -min 60 $lane_inputs
set_input_delay -clock clk_2g -clock_fall -max 124 $lane_inputs

# REGISTER PORT
# The host drives and samples the port on clk_2g with 150 ps on its side. It takes reg_rdata on
# the second rise after it sets reg_addr, because the read decode of 27 addresses alone is
# about 430 ps at the slow corner.
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_2g -min 20 $register_inputs
set_input_delay -clock clk_2g -max 150 $register_inputs
set_output_delay -clock clk_2g -min 0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_2g -max 150 [get_ports {reg_rdata[*]}]
set_multicycle_path -setup 2 -to [get_ports {reg_rdata[*]}]
set_multicycle_path -hold 1 -to [get_ports {reg_rdata[*]}]

# Word-clock registers change once a word at no fixed time from a read, so a read that meets a
# change can take bits of two words whatever the path delay. Those reads are left untimed.
set_false_path -from [get_clocks clk_word] -to [get_ports {reg_rdata[*]}]

# rst_n is asynchronous and only reaches reset_sync, which releases on its own clock.
set_false_path -from [get_ports rst_n]

# LANE CONTROLS
# Trims, codes and interpolator lines move at most once a word and the lane settles on them
# over the word, so they get half a word to reach it.
set lane_controls [get_ports {cal ctle_code[*] fe_trim[*] trim_de[*] trim_do[*] trim_ee[*] \
    trim_eo[*] dlev[*] pi_unit[*] pi_sign_i pi_sign_q pi_code[*]}]
set_output_delay -clock clk_word -min 0 $lane_controls
set_output_delay -clock clk_word -max 1000 $lane_controls

# WORD AND FLAGS
# word leaves beside clk_word and is taken on its rise, 1 ns after it changes, so it falls under
# the clk_2g to clk_word exceptions above. The receiver gets half of that nanosecond, and the
# flags, from clk_word registers, get half a word.
set_output_delay -clock clk_word -min 0 [get_ports {word[*]}]
set_output_delay -clock clk_word -max 500 [get_ports {word[*]}]
set flags [get_ports {train_step[*] cal_fail locked prbs_ok mission_mode train_fail}]
set_output_delay -clock clk_word -min 0 $flags
set_output_delay -clock clk_word -max 1000 $flags

# LOADS
set_load 2.0 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
