// Training and clock-recovery logic of the ligature-rx receive lane.
module lane_logic (
    input  logic        clk_2g,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [7:0]  err,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        cal,
    output logic [2:0]  ctle_code,
    output logic [5:0]  fe_trim,
    output logic [5:0]  trim_de, trim_do, trim_ee, trim_eo,
    output logic [5:0]  dlev,
    output logic [15:0] pi_unit,
    output logic        pi_sign_i, pi_sign_q,
    output logic [5:0]  pi_code,
    output logic        clk_word,
    output logic [31:0] word,
    output logic [2:0]  train_step,
    output logic        cal_fail, locked, prbs_ok, mission_mode, train_fail
);

    localparam int FRACTION = 12;  // fractional bits of the phase accumulator

    logic rst_sync_n, rst_word_n;
    logic word_running;  // clk_word logic is out of reset

    // clk_2g side
    logic [31:0] data_word, err_word;
    logic        word_end;
    logic        start, prbs31, mission_request;
    logic [2:0]  ctle_setting;
    logic [5:0]  range_low, range_high;
    logic [3:0]  kp_lock_shift, kp_acquire_shift, ki_shift, dlev_shift;
    logic [7:0]  lock_bound;
    logic [5:0]  dlev_zero;
    logic [6:0]  load;
    logic [41:0] load_values;

    // Word-clock copies
    logic [31:0] data_q, err_q;
    logic        start_q, prbs31_q, mission_q;
    logic [2:0]  ctle_q;
    logic [5:0]  low_q, high_q;
    logic [3:0]  kp_lock_q, kp_acquire_q, ki_q, dlev_shift_q;
    logic [7:0]  bound_q;
    logic [5:0]  dlev_zero_q;
    logic [6:0]  load_q, load_now;
    logic [41:0] values_q;

    // Detector
    logic signed [6:0] word_votes, word_levels;
    logic [5:0]        word_nonzero, word_above, word_below;
    logic signed [6:0] loop_votes;

    // Sequence
    logic [7:0]  step_status;
    logic        cal_start, adapt_enable, loop_enable, full_gain, steady_enable, lock_enable;
    logic        prbs_enable, prbs_clear;
    logic [12:0] origin_words, lock_words;
    logic        reacquiring, reacquire;
    logic [7:0]  reacquisitions;
    logic        codes_writable;

    // Calibration
    logic [5:0]  fe_even, fe_odd;
    logic        dlev_write;
    logic [5:0]  dlev_value, dlev_found, zero_even, zero_odd, dlev_trained;
    logic        cal_busy, cal_done;
    logic [3:0]  fail_latches;

    // Loop
    logic [5:0]                 phase_code;
    logic signed [FRACTION+2:0] integral;
    logic                       integral_clamped;

    // Lock and PRBS
    logic                dlev_steady, window_pass, lock_seen;
    logic                probe_enable, probe_level, probe_upper, probe_hold, probe_pass;
    logic                watch_enable, starved, clamped, lock_lost, lock_drop;
    logic                last_starved;
    logic [2:0]          window_count;
    logic [5:0]          probe_low, probe_high, probe_code;
    logic signed [9:0]   probe_wide;           // twice the upper probe code, before the clamp
    logic [8:0]          probe_count;
    logic [10:0]         last_nonzero, clean_words;
    logic signed [11:0]  last_votes;
    logic [FRACTION+3:0] last_travel;
    logic                word_error;
    logic [15:0]         error_count;

    // RESET
    reset_sync u_reset (
        .clk        (clk_2g),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // GEARBOX
    gearbox u_gearbox (
        .clk_2g    (clk_2g),
        .rst_n     (rst_sync_n),
        .data      (data),
        .err       (err),
        .data_word (data_word),
        .err_word  (err_word),
        .word_end  (word_end),
        .clk_word  (clk_word)
    );

    assign word = data_word;

    // REGISTERS
    lane_regs u_regs (
        .clk_2g           (clk_2g),
        .rst_n            (rst_sync_n),
        .reg_write        (reg_write),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_rdata        (reg_rdata),
        .word_end         (word_end),
        .word_running     (word_running),
        .start            (start),
        .prbs31           (prbs31),
        .mission_request  (mission_request),
        .ctle_setting     (ctle_setting),
        .range_low        (range_low),
        .range_high       (range_high),
        .kp_lock_shift    (kp_lock_shift),
        .kp_acquire_shift (kp_acquire_shift),
        .ki_shift         (ki_shift),
        .dlev_shift       (dlev_shift),
        .lock_bound       (lock_bound),
        .dlev_zero        (dlev_zero),
        .load             (load),
        .load_values      (load_values),
        .train_step       (train_step),
        .step_status      (step_status),
        .cal_fail         (cal_fail),
        .locked           (locked),
        .prbs_ok          (prbs_ok),
        .mission_mode     (mission_mode),
        .train_fail       (train_fail),
        .cal_busy         (cal_busy),
        .fail_latches     (fail_latches),
        .error_count      (error_count),
        .fe_trim          (fe_trim),
        .trim_de          (trim_de),
        .trim_do          (trim_do),
        .trim_ee          (trim_ee),
        .trim_eo          (trim_eo),
        .dlev             (dlev),
        .pi_code          (pi_code),
        .phase_code       (phase_code),
        .integral         (integral),
        .lock_words       (lock_words),
        .origin_words     (origin_words),
        .fe_even          (fe_even),
        .fe_odd           (fe_odd),
        .dlev_found       (dlev_found),
        .zero_even        (zero_even),
        .zero_odd         (zero_odd),
        .last_nonzero     (last_nonzero),
        .last_starved     (last_starved),
        .window_count     (window_count),
        .window_pass      (window_pass),
        .probe_count      (probe_count),
        .probe_pass       (probe_pass),
        .last_votes       (last_votes),
        .last_travel      (last_travel),
        .clean_words      (clean_words),
        .word_error       (word_error),
        .starved          (starved),
        .clamped          (clamped),
        .lock_lost        (lock_lost),
        .reacquisitions   (reacquisitions)
    );

    // WORD CLOCK RESET
    // clk_word logic leaves reset on its own clock, which gives its reset tree a whole word.
    // Register requests wait in lane_regs until this logic runs, so none is lost on the way.
    reset_sync u_word_reset (
        .clk        (clk_word),
        .rst_n      (rst_sync_n),
        .rst_sync_n (rst_word_n)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            word_running <= 1'b0;
        end else begin
            word_running <= 1'b1;
        end
    end

    // WORD CLOCK INPUTS
    // Everything below runs on clk_word and starts from these registers, so its paths get a
    // whole word period.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            start_q      <= 1'b0;
            prbs31_q     <= 1'b0;
            mission_q    <= 1'b0;
            ctle_q       <= 3'd4;
            low_q        <= 6'd8;
            high_q       <= 6'd56;
            kp_lock_q    <= 4'd2;
            kp_acquire_q <= 4'd3;
            ki_q         <= 4'd8;
            dlev_shift_q <= 4'd7;
            bound_q      <= 8'd16;
            dlev_zero_q  <= 6'd32;
            load_q       <= '0;
        end else begin
            start_q      <= start;
            prbs31_q     <= prbs31;
            mission_q    <= mission_request;
            ctle_q       <= ctle_setting;
            low_q        <= range_low;
            high_q       <= range_high;
            kp_lock_q    <= kp_lock_shift;
            kp_acquire_q <= kp_acquire_shift;
            ki_q         <= ki_shift;
            dlev_shift_q <= dlev_shift;
            bound_q      <= lock_bound;
            dlev_zero_q  <= dlev_zero;
            load_q       <= load;
        end
    end

    // Lane words and code values carry data only and take plain flops
    always_ff @(posedge clk_word) begin
        data_q   <= data_word;
        err_q    <= err_word;
        values_q <= load_values;
    end

    // Codes are loaded only while training is stopped
    assign codes_writable = (train_step == 3'd0) || train_fail;
    assign load_now       = codes_writable ? load_q : 7'd0;

    mm_detector u_detector (
        .clk          (clk_word),
        .rst_n        (rst_word_n),
        .data_word    (data_q),
        .err_word     (err_q),
        .word_votes   (word_votes),
        .word_nonzero  (word_nonzero),
        .word_levels   (word_levels),
        .word_above    (word_above),
        .word_below    (word_below)
    );

    // TRAINING SEQUENCE
    train_seq u_sequence (
        .clk             (clk_word),
        .rst_n           (rst_word_n),
        .start           (start_q),
        .mission_request (mission_q),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .dlev_steady     (dlev_steady),
        .lock_seen       (lock_seen),
        .lock_drop       (lock_drop),
        .clean_words     (clean_words),
        .train_step      (train_step),
        .step_status     (step_status),
        .cal_start       (cal_start),
        .cal             (cal),
        .adapt_enable    (adapt_enable),
        .loop_enable     (loop_enable),
        .full_gain       (full_gain),
        .steady_enable   (steady_enable),
        .lock_enable     (lock_enable),
        .prbs_enable     (prbs_enable),
        .prbs_clear      (prbs_clear),
        .locked          (locked),
        .prbs_ok         (prbs_ok),
        .mission_mode    (mission_mode),
        .train_fail      (train_fail),
        .reacquiring     (reacquiring),
        .reacquire       (reacquire),
        .reacquisitions  (reacquisitions),
        .origin_words    (origin_words),
        .lock_words      (lock_words)
    );

    // OFFSET CALIBRATION
    offset_cal u_offset (
        .clk          (clk_word),
        .rst_n        (rst_word_n),
        .start        (cal_start),
        .data_word    (data_q),
        .err_word     (err_q),
        .range_low    (low_q),
        .range_high   (high_q),
        .load         (load_now[4:0]),
        .load_values  (values_q[29:0]),
        .dlev_default (dlev_zero_q),
        .fe_trim      (fe_trim),
        .trim_de      (trim_de),
        .trim_do      (trim_do),
        .trim_ee      (trim_ee),
        .trim_eo      (trim_eo),
        .fe_even      (fe_even),
        .fe_odd       (fe_odd),
        .dlev_write   (dlev_write),
        .dlev_value   (dlev_value),
        .dlev_found   (dlev_found),
        .zero_even    (zero_even),
        .zero_odd     (zero_odd),
        .busy         (cal_busy),
        .done         (cal_done),
        .fail         (cal_fail),
        .fail_latches (fail_latches)
    );

    // ERROR THRESHOLD
    // The lock probe levels sit halfway between the error path's zero and the adapted level, and
    // half again as far above the zero as the adapted level, so both scale with the eye.
    assign probe_wide = 10'(3 * {4'd0, dlev_trained}) - {4'd0, dlev_found} + 10'sd1;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            probe_low  <= 6'd32;
            probe_high <= 6'd63;
        end else begin
            probe_low <= 6'(({1'b0, dlev_found} + {1'b0, dlev_trained} + 7'd1) >> 1);
            if (probe_wide < 0) begin
                probe_high <= 6'd0;
            end else if (probe_wide > 10'sd127) begin
                probe_high <= 6'd63;
            end else begin
                probe_high <= 6'(probe_wide >>> 1);
            end
        end
    end

    assign probe_code = probe_upper ? probe_high : probe_low;

    dlev_adapt u_dlev (
        .clk         (clk_word),
        .rst_n       (rst_word_n),
        .word_levels (word_levels),
        .enable      (adapt_enable && !probe_hold),
        .cal_write   (dlev_write),
        .cal_code    (dlev_value),
        .step_shift  (dlev_shift_q),
        .load        (load_now[5]),
        .load_code   (values_q[35:30]),
        .probe       (probe_level),
        .probe_code  (probe_code),
        .dlev        (dlev),
        .trained     (dlev_trained)
    );

    // CLOCK RECOVERY
    // The loop coasts on its integral while the lock probe holds the votes. A re-acquisition
    // keeps the integral, except from its clamp, where it holds no frequency worth keeping.
    assign loop_votes       = probe_hold ? 7'sd0 : word_votes;
    assign integral_clamped = (integral == {1'b0, {(FRACTION + 2){1'b1}}}) || (integral == {1'b1, {(FRACTION + 2){1'b0}}});

    cdr_loop #(.FRACTION(FRACTION)) u_loop (
        .clk            (clk_word),
        .rst_n          (rst_word_n),
        .word_votes     (loop_votes),
        .enable         (loop_enable),
        .clear_integral (cal_start || (reacquire && integral_clamped)),
        .kp_shift       (full_gain ? kp_lock_q : kp_acquire_q),
        .ki_shift       (ki_q),
        .load           (load_now[6]),
        .load_code      (values_q[41:36]),
        .phase_code     (phase_code),
        .integral       (integral)
    );

    pi_bank u_pi (
        .clk        (clk_word),
        .rst_n      (rst_word_n),
        .target     (phase_code),
        .code       (pi_code),
        .unit_lines (pi_unit),
        .sign_i     (pi_sign_i),
        .sign_q     (pi_sign_q)
    );

    assign probe_enable = (train_step == 3'd3);
    assign watch_enable = (train_step == 3'd4) || (train_step == 3'd5);

    lock_detect #(.FRACTION(FRACTION)) u_lock (
        .clk           (clk_word),
        .rst_n         (rst_word_n),
        .steady_enable (steady_enable),
        .lock_enable   (lock_enable),
        .probe_enable  (probe_enable),
        .watch_enable  (watch_enable),
        .clear_loss    (cal_start),
        .word_votes    (word_votes),
        .word_nonzero  (word_nonzero),
        .word_above    (word_above),
        .word_below    (word_below),
        .integral      (integral),
        .ki_shift      (ki_q),
        .lock_bound    (bound_q),
        .dlev          (dlev_trained),
        .dlev_zero     (dlev_found),
        .dlev_steady   (dlev_steady),
        .probe_level   (probe_level),
        .probe_upper   (probe_upper),
        .probe_hold    (probe_hold),
        .window_pass   (window_pass),
        .lock_seen     (lock_seen),
        .last_nonzero  (last_nonzero),
        .last_starved  (last_starved),
        .window_count  (window_count),
        .last_votes    (last_votes),
        .last_travel   (last_travel),
        .probe_count   (probe_count),
        .probe_pass    (probe_pass),
        .starved       (starved),
        .clamped       (clamped),
        .lock_lost     (lock_lost),
        .lock_drop     (lock_drop)
    );

    // PRBS CHECK
    prbs_check u_prbs (
        .clk         (clk_word),
        .rst_n       (rst_word_n),
        .enable      (prbs_enable),
        .clear       (prbs_clear),
        .word        (data_q),
        .prbs31      (prbs31_q),
        .word_error  (word_error),
        .clean_words (clean_words),
        .error_count (error_count)
    );

    // CTLE CODE
    // Mission mode and every re-acquisition after it hold the code that training ran with,
    // whatever the register is given later.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            ctle_code <= 3'd4;
        end else if (!mission_mode && !reacquiring) begin
            ctle_code <= ctle_q;
        end
    end

endmodule
