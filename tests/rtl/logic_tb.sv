// Functional testbench of lane_logic around a behavioural lane.
`timescale 1ps / 1ps

module logic_tb;

    localparam int  HALF_PERIOD = 250;            // clk_2g
    localparam real UI_PS       = 62.5;
    localparam real CODE_PS     = 125.0 / 64.0;
    localparam real TRIM_MV     = 1.9;            // every trim step at the latch input
    localparam real DLEV_MV     = 4.6;            // dlev step, zero threshold at code 32
    localparam real PEAK_MV     = 80.0;
    localparam real RISE_PS     = 35.0;           // pulse width ahead of its peak
    localparam real FALL_PS     = 50.0;           // and behind it
    localparam real SKEW_PS     = 20.0;           // sampling instant of code 0 against bit 0
    localparam int  MAX_BITS    = 600000;
    localparam int  MAX_LATENCY = 32;

    // Register addresses
    localparam logic [4:0] CONTROL      = 5'h00;
    localparam logic [4:0] STATUS       = 5'h05;
    localparam logic [4:0] CAL_RESULT   = 5'h06;
    localparam logic [4:0] ERROR_COUNT  = 5'h07;
    localparam logic [4:0] PI_CODE      = 5'h0e;
    localparam logic [4:0] LOCK_WORDS   = 5'h10;
    localparam logic [4:0] LOCK_NONZERO = 5'h13;
    localparam logic [4:0] LOCK_TRAVEL  = 5'h16;
    localparam logic [4:0] DLEV_FOUND   = 5'h18;
    localparam logic [4:0] ZERO_SPLIT   = 5'h19;
    localparam logic [4:0] LOCK_PROBE   = 5'h1a;

    logic        clk_2g = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  data = 8'h00;
    logic [7:0]  err = 8'h00;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = 5'd0;
    logic [15:0] reg_wdata = 16'd0;

    logic [15:0] reg_rdata;
    logic        cal;
    logic [2:0]  ctle_code;
    logic [5:0]  fe_trim, trim_de, trim_do, trim_ee, trim_eo, dlev;
    logic [15:0] pi_unit;
    logic        pi_sign_i, pi_sign_q;
    logic [5:0]  pi_code;
    logic        clk_word;
    logic [31:0] word;
    logic [2:0]  train_step;
    logic        cal_fail, locked, prbs_ok, mission_mode, train_fail;

    lane_logic dut (.*);

    always #(HALF_PERIOD) clk_2g = !clk_2g;

    // RESULTS
    int passed = 0;
    int failed = 0;

    task automatic expect_true(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("pass: %s", what);
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // LANE SETTINGS
    bit  lane_on = 1'b0;
    real ppm = 0.0;
    real jitter_ui_pp = 0.0;
    real jitter_mhz = 1.0;
    real jitter_phase = 0.0;
    real noise_mv = 0.0;
    real offset_fe = 0.0;
    real offset_error = 0.0;                       // error buffer output with its input shorted
    real offset_de = 0.0, offset_do = 0.0, offset_ee = 0.0, offset_eo = 0.0;
    bit  err_low = 1'b0;                           // error latches stuck low once calibrated
    int  latency = 8;                              // clk_2g cycles from sampling to the data input
    int  seed = 5;                                 // fixed noise seed
    bit  trace = 1'b0;

    // TRANSMITTED BITS
    bit tx_bits [MAX_BITS];

    task automatic make_prbs(input int order, input int tap);
        logic [30:0] state;
        state = '1;
        for (int n = 0; n < MAX_BITS; n++) begin
            tx_bits[n] = state[order-1] ^ state[tap-1];
            state = {state[29:0], tx_bits[n]};
        end
    endtask

    function automatic real pulse(input real t);
        if (t < 0.0) return PEAK_MV * $exp(-(t / RISE_PS) * (t / RISE_PS));
        return PEAK_MV * $exp(-(t / FALL_PS) * (t / FALL_PS));
    endfunction

    function automatic real bit_centre(input int n);
        real t;
        t = n * UI_PS * (1.0 - ppm * 1.0e-6);
        return t + jitter_ui_pp / 2.0 * UI_PS * $sin(2.0 * 3.14159265358979 * jitter_mhz * 1.0e-6 * t + jitter_phase);
    endfunction

    function automatic real lane_input(input real t);
        int  first;
        real sum;
        sum = 0.0;
        first = $rtoi(t / (UI_PS * (1.0 - ppm * 1.0e-6))) - 4;
        for (int n = first; n < first + 9; n++) begin
            if (n >= 0 && n < MAX_BITS) begin
                sum = sum + (tx_bits[n] ? 1.0 : -1.0) * pulse(t - bit_centre(n));
            end
        end
        return sum;
    endfunction

    function automatic real noise();
        return noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    // Beyond codes 8 and 56 the trim overpowers the latch, which then decides the trim's way.
    function automatic real trim_threshold(input logic [5:0] code);
        if (code > 6'd56) return 1000.0;
        if (code < 6'd8) return -1000.0;
        return (real'(code) - 32.0) * TRIM_MV;
    endfunction

    function automatic real data_threshold(input bit odd);
        return offset_fe + (real'(fe_trim) - 32.0) * TRIM_MV
               + (odd ? offset_do + trim_threshold(trim_do) : offset_de + trim_threshold(trim_de));
    endfunction

    function automatic real error_offset(input bit odd);
        return odd ? offset_eo + trim_threshold(trim_eo) : offset_ee + trim_threshold(trim_ee);
    endfunction

    function automatic real threshold_at(input bit odd, input logic [5:0] code);
        return (real'(code) - 32.0) * DLEV_MV - offset_error + error_offset(odd);
    endfunction

    function automatic real error_threshold(input bit odd);
        return threshold_at(odd, dlev);
    endfunction

    // dlev code where an error latch at trim 32 meets a zero input
    function automatic real zero_code(input bit odd);
        return 32.0 + (offset_error - (odd ? offset_eo : offset_ee)) / DLEV_MV;
    endfunction

    // SAMPLERS
    // The interpolator phase is kept unwrapped, so a turn of the code moves the sampling instant by
    // two bits and no bit is lost or repeated.
    longint     slot = 0;
    int         phase_codes = 0;
    logic [5:0] last_code = 6'd0;
    logic [7:0] data_pipe [MAX_LATENCY];
    logic [7:0] err_pipe [MAX_LATENCY];
    int         pipe_head = 0;

    // Sampling instant of the current slot against the centre of the nearest bit
    function automatic real sampling_offset();
        real t, best;
        int  n;
        t = slot * UI_PS + SKEW_PS + phase_codes * CODE_PS;
        n = $rtoi(t / (UI_PS * (1.0 - ppm * 1.0e-6)));
        best = t - bit_centre(n);
        for (int m = n - 2; m <= n + 2; m++) begin
            if ((t - bit_centre(m)) * (t - bit_centre(m)) < best * best) best = t - bit_centre(m);
        end
        return best;
    endfunction

    always @(negedge clk_2g) begin
        logic [7:0] d_byte, e_byte;
        real        t, y;
        if (!rst_n) last_code = pi_code;
        if (pi_code == last_code + 6'd1) phase_codes++;
        else if (pi_code == last_code - 6'd1) phase_codes--;
        else if (pi_code != last_code) $display("FAIL: pi_code jumped from %0d to %0d", last_code, pi_code);
        last_code = pi_code;

        for (int i = 0; i < 8; i++) begin
            t = (slot + i) * UI_PS + SKEW_PS + phase_codes * CODE_PS;
            y = cal ? 0.0 : lane_input(t);
            d_byte[i] = (y + noise() > data_threshold(i[0]));
            e_byte[i] = !(err_low && !cal) && (y + noise() > error_threshold(i[0]));
        end
        slot = slot + 8;

        data_pipe[pipe_head] = d_byte;
        err_pipe[pipe_head]  = e_byte;
        pipe_head = (pipe_head + 1) % MAX_LATENCY;
        if (lane_on) begin
            data = data_pipe[(pipe_head + MAX_LATENCY - latency) % MAX_LATENCY];
            err  = err_pipe[(pipe_head + MAX_LATENCY - latency) % MAX_LATENCY];
        end
    end

    // INTERPOLATOR LINES
    // Each update must match the decode table and change one unit line, plus the polarity line on
    // the four steps into an axis code.
    int line_faults = 0;
    int line_updates = 0;

    function automatic logic [17:0] reference_lines(input logic [5:0] code);
        int          units;
        logic [17:0] lines;
        units = (code[4] == 1'b0) ? int'(code[3:0]) : 16 - int'(code[3:0]);
        for (int j = 0; j < 16; j++) lines[j] = (j < units);
        lines[16] = (code[5:4] == 2'd1) || (code[5:4] == 2'd2);
        lines[17] = code[5];
        return lines;
    endfunction

    // Icarus 13 returns wrong counts from $countones on an expression, so the bits are counted here.
    function automatic int count_ones(input logic [15:0] bits);
        int total;
        total = 0;
        for (int j = 0; j < 16; j++) total += int'(bits[j]);
        return total;
    endfunction

    logic [17:0] lines_now, lines_before;
    logic [5:0]  code_before = 6'd0;
    assign lines_now = {pi_sign_q, pi_sign_i, pi_unit};

    always @(posedge clk_2g) begin
        int units_changed, signs_changed;
        #1;
        if (rst_n && lines_now != lines_before) begin
            line_updates++;
            units_changed = count_ones(lines_now[15:0] ^ lines_before[15:0]);
            signs_changed = count_ones({14'd0, lines_now[17:16] ^ lines_before[17:16]});
            if (lines_now != reference_lines(pi_code)) line_faults++;
            if (units_changed != 1 || signs_changed > 1) line_faults++;
            if (signs_changed == 1 && pi_code[3:0] != 4'd0 && code_before[3:0] != 4'd0) line_faults++;
        end
        lines_before = lines_now;
        code_before  = pi_code;
    end

    // CLOCK CROSSING
    // The flow's crossing multicycles rest on this: the word registers and the register file's
    // copies change only on the clk_2g rise at which the divider wraps from 3 to 0. Both sides are
    // sampled on the clk_2g fall, so exactly one rise lies between two samples.
    logic [160:0] crossing_now, crossing_before;
    logic [1:0]   divider_before;
    logic         crossing_valid = 1'b0;
    int           crossing_changes = 0;
    int           crossing_faults = 0;

    assign crossing_now = {dut.u_gearbox.data_word, dut.u_gearbox.err_word, dut.u_regs.start,
                           dut.u_regs.load, dut.u_regs.load_values, dut.u_regs.prbs31,
                           dut.u_regs.mission_request, dut.u_regs.ctle_setting, dut.u_regs.range_low,
                           dut.u_regs.range_high, dut.u_regs.kp_lock_shift, dut.u_regs.kp_acquire_shift,
                           dut.u_regs.ki_shift, dut.u_regs.dlev_shift, dut.u_regs.lock_bound,
                           dut.u_regs.dlev_zero};

    always @(negedge clk_2g) begin
        if (!dut.rst_sync_n) begin
            crossing_valid = 1'b0;
        end else begin
            if (crossing_valid && crossing_now !== crossing_before) begin
                crossing_changes++;
                if (divider_before != 2'd3) crossing_faults++;
            end
            crossing_valid = 1'b1;
        end
        crossing_before = crossing_now;
        divider_before  = dut.u_gearbox.divider;
    end

    // REGISTER ACCESS
    task automatic write_register(input logic [4:0] address, input logic [15:0] value);
        @(negedge clk_2g);
        reg_addr  = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk_2g);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        reg_addr = address;
        #1;
        value = reg_rdata;
    endtask

    task automatic reset_logic();
        rst_n = 1'b0;
        repeat (4) @(negedge clk_2g);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_2g);
    endtask

    task automatic run_words(input int words);
        repeat (words * 4) @(negedge clk_2g);
    endtask

    // Runs until training ends in mission mode or failure, or until the word limit.
    task automatic train(input int limit_words, output int words);
        words = 0;
        while (words < limit_words && train_step != 3'd5 && train_step != 3'd7) begin
            run_words(1);
            words++;
            if (trace && words % 64 == 0) begin
                $display("word %0d: step %0d dlev %0d pi %0d integral %0d nonzero %0d votes %0d clean %0d offset %.1f ps",
                         words, train_step, dlev, pi_code, dut.integral, dut.last_nonzero, dut.last_votes,
                         dut.clean_words, sampling_offset());
            end
        end
    endtask

    // CASES
    task automatic case_gearbox();
        logic [31:0] expected;
        int          good, checked;
        lane_on = 1'b0;
        reset_logic();
        good = 0;
        checked = 0;
        fork
            for (int b = 0; b < 48; b++) begin
                @(negedge clk_2g);
                data = 8'(b + 1);
            end
            repeat (10) begin
                @(posedge clk_word);
                if (word[7:0] != 8'd0) begin
                    expected = {word[7:0] + 8'd3, word[7:0] + 8'd2, word[7:0] + 8'd1, word[7:0]};
                    checked++;
                    if (word == expected) good++;
                end
            end
        join
        expect_true(checked >= 8 && good == checked, "gearbox puts the earliest byte in word[7:0]");
    endtask

    task automatic case_pi_walk();
        lane_on = 1'b0;
        line_faults = 0;
        line_updates = 0;
        reset_logic();
        write_register(PI_CODE, 16'd20);
        run_words(40);
        expect_true(pi_code == 6'd20, "interpolator walks up to code 20");
        write_register(PI_CODE, 16'd60);
        run_words(40);
        expect_true(pi_code == 6'd60, "interpolator walks down from 20 across the wrap to 60");
        write_register(PI_CODE, 16'd3);
        run_words(40);
        expect_true(pi_code == 6'd3, "interpolator walks up from 60 across the wrap to 3");
        write_register(PI_CODE, 16'd35);
        run_words(40);
        expect_true(pi_code == 6'd35, "half a turn from 3 to 35 goes up through codes 16 and 32");
        write_register(PI_CODE, 16'd50);
        run_words(40);
        expect_true(pi_code == 6'd50, "interpolator walks up through code 48 to 50");
        expect_true(line_faults == 0 && line_updates == 98,
                    $sformatf("each update changes one line and matches the decode (%0d updates, %0d faults)",
                              line_updates, line_faults));
    endtask

    // The error buffer's own 40 mV puts the error path's zero near dlev code 40. Held at code 32,
    // the odd error latch would need 65 mV from its trim, beyond its working range.
    task automatic case_offset();
        real         residual [4];
        real         zero_mean;
        int          words;
        logic [5:0]  held_dlev;
        logic [15:0] found, split;
        lane_on = 1'b1;
        err_low = 1'b0;
        noise_mv = 1.0;
        latency = 8;
        offset_fe = 20.0;
        offset_error = 40.0;
        offset_de = 5.0;
        offset_do = -12.0;
        offset_ee = 30.0;
        offset_eo = -25.0;
        reset_logic();
        write_register(CONTROL, 16'h0001);
        words = 0;
        held_dlev = dlev;
        while (train_step == 3'd1 || train_step == 3'd0) begin
            if (cal) held_dlev = dlev;
            run_words(1);
            words++;
        end
        read_register(DLEV_FOUND, found);
        read_register(ZERO_SPLIT, split);
        residual[0] = data_threshold(1'b0);
        residual[1] = data_threshold(1'b1);
        residual[2] = threshold_at(1'b0, held_dlev);
        residual[3] = threshold_at(1'b1, held_dlev);
        zero_mean = (zero_code(1'b0) + zero_code(1'b1)) / 2.0;
        $display("offset calibration took %0d words, fe %0d, dlev zero %0d (%0d, %0d against %.1f, %.1f), trims %0d %0d %0d %0d, residuals %.2f %.2f %.2f %.2f mV",
                 words, fe_trim, found, split[5:0], split[13:8], zero_code(1'b0), zero_code(1'b1),
                 trim_de, trim_do, trim_ee, trim_eo, residual[0], residual[1], residual[2], residual[3]);
        expect_true(words <= 2048 && !cal_fail && train_step == 3'd2, "offset calibration ends in time without cal_fail");
        for (int i = 0; i < 4; i++) begin
            expect_true(residual[i] <= TRIM_MV && residual[i] >= -TRIM_MV,
                        $sformatf("latch %0d residual within 1 LSB with 2 words of latency", i));
        end
        expect_true(real'(split[5:0]) > zero_code(1'b0) - 1.0 && real'(split[5:0]) < zero_code(1'b0) + 1.0
                    && real'(split[13:8]) > zero_code(1'b1) - 1.0 && real'(split[13:8]) < zero_code(1'b1) + 1.0,
                    "dlev zero found on each error latch within one code");
        expect_true(found[5:0] == 6'((7'(split[5:0]) + 7'(split[13:8]) + 7'd1) >> 1) && held_dlev == found[5:0]
                    && real'(found) > zero_mean - 1.0 && real'(found) < zero_mean + 1.0,
                    "dlev held at the mean of the two zeros while the latch trims are searched");
        offset_error = 0.0;
    endtask

    task automatic case_cal_fail();
        int          words;
        logic [15:0] result;
        lane_on = 1'b1;
        noise_mv = 1.0;
        offset_fe = 0.0;
        offset_de = 0.0;
        offset_do = 0.0;
        offset_ee = 130.0;
        offset_eo = 0.0;
        reset_logic();
        write_register(CONTROL, 16'h0001);
        train(3000, words);
        read_register(CAL_RESULT, result);
        // The shared dlev zero takes half of the 130 mV, which leaves both error latches 65 mV
        // from their trims at code 32.
        expect_true(cal_fail && train_fail && train_step == 3'd7 && result == 16'h000c,
                    "a latch beyond the working range raises cal_fail and names both error latches");
    endtask

    task automatic case_training(input real offset_ppm, input bit prbs31, input logic [5:0] start_code,
                                 input real start_jitter);
        int          words;
        logic [15:0] lock_time;
        logic [15:0] errors;
        logic [15:0] status;
        logic [15:0] travel, worst_travel, window, probe;
        int          failed_windows;
        lane_on = 1'b1;
        err_low = 1'b0;
        noise_mv = 1.0;
        offset_fe = 10.0;
        offset_de = 4.0;
        offset_do = -6.0;
        offset_ee = 8.0;
        offset_eo = -3.0;
        ppm = offset_ppm;
        jitter_ui_pp = 0.3;
        jitter_phase = start_jitter;
        if (prbs31) make_prbs(31, 28); else make_prbs(7, 6);
        reset_logic();
        write_register(PI_CODE, {10'd0, start_code});
        write_register(CONTROL, {13'd0, 1'b1, prbs31, 1'b1});
        train(9000, words);
        read_register(LOCK_WORDS, lock_time);
        read_register(STATUS, status);
        read_register(LOCK_PROBE, probe);
        $display("training at %0.0f ppm: step %0d, status %h, lock at %0d words, dlev %0d, pi_code %0d, probe %0d ones outside its levels",
                 offset_ppm, train_step, status, lock_time, dlev, pi_code, probe[8:0]);
        expect_true(probe[15] && probe[8:0] <= 9'd8, $sformatf("lock probe at %0.0f ppm passed", offset_ppm));
        expect_true(mission_mode && locked && prbs_ok && !train_fail,
                    $sformatf("training at %0.0f ppm reaches mission mode", offset_ppm));
        expect_true(locked && lock_time <= 16'd4000, $sformatf("lock at %0.0f ppm within 4000 words", offset_ppm));
        worst_travel = 0;
        failed_windows = 0;
        for (int w = 0; w < 3000 / 32; w++) begin
            run_words(32);
            read_register(LOCK_TRAVEL, travel);
            if (travel > worst_travel) worst_travel = travel;
            read_register(LOCK_NONZERO, window);
            if (!window[15]) failed_windows++;
        end
        $display("mission at %0.0f ppm: worst integral travel %0d LSB in a window, %0d of %0d windows failed the lock test",
                 offset_ppm, worst_travel, failed_windows, 3000 / 32);
        read_register(ERROR_COUNT, errors);
        expect_true(mission_mode && errors == 16'd0,
                    $sformatf("no PRBS errors over 3000 words of mission mode at %0.0f ppm (%0d)", offset_ppm, errors));
        ppm = 0.0;
        jitter_ui_pp = 0.0;
    endtask

    task automatic case_blind();
        int          words;
        logic [15:0] status;
        lane_on = 1'b1;
        err_low = 1'b1;
        noise_mv = 1.0;
        ppm = 200.0;
        make_prbs(7, 6);
        reset_logic();
        write_register(CONTROL, 16'h0001);
        train(9000, words);
        read_register(STATUS, status);
        $display("err held low: step %0d, status %h after %0d words", train_step, status, words);
        expect_true(!locked && train_fail && status[7:0] == 8'b00_11_10_10,
                    "with err held low the lock step times out and lock is never reported");
        err_low = 1'b0;
        ppm = 0.0;
    endtask

    // A +case=NAME argument runs one case alone. +case=point runs one training case at +ppm=X,
    // +jitter_phase=X (radians) and +start_code=N, with PRBS31.
    initial begin
        string only;
        real   point_ppm, point_phase;
        int    point_code;
        if (!$value$plusargs("case=%s", only)) only = "all";
        trace = $test$plusargs("trace");
        make_prbs(7, 6);
        if (only == "all" || only == "gearbox") case_gearbox();
        if (only == "all" || only == "pi") case_pi_walk();
        if (only == "all" || only == "offset") case_offset();
        if (only == "all" || only == "cal_fail") case_cal_fail();
        if (only == "all" || only == "plus") case_training(200.0, 1'b1, 6'd60, 0.0);
        if (only == "all" || only == "minus") case_training(-200.0, 1'b0, 6'd10, 1.3);
        if (only == "all" || only == "blind") case_blind();
        if (only == "point") begin
            if (!$value$plusargs("ppm=%f", point_ppm)) point_ppm = 200.0;
            if (!$value$plusargs("jitter_phase=%f", point_phase)) point_phase = 0.0;
            if (!$value$plusargs("start_code=%d", point_code)) point_code = 0;
            case_training(point_ppm, 1'b1, 6'(point_code), point_phase);
        end
        expect_true(crossing_faults == 0 && crossing_changes > 0,
                    $sformatf("word registers and register copies change only at the divider's wrap (%0d changes, %0d off the wrap)",
                              crossing_changes, crossing_faults));
        $display("logic_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
