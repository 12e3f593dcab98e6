// Register file of the lane logic on the clk_2g port, with copies for the word clock.
module lane_regs (
    input  logic               clk_2g,
    input  logic               rst_n,
    input  logic               reg_write,
    input  logic [4:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    output logic [15:0]        reg_rdata,
    input  logic               word_end,        // copies change only on this clk_2g rise
    input  logic               word_running,    // clk_word logic is out of reset

    // Copies of the control fields
    output logic               start,           // one word after a start write
    output logic               prbs31,
    output logic               mission_request,
    output logic [2:0]         ctle_setting,
    output logic [5:0]         range_low,
    output logic [5:0]         range_high,
    output logic [3:0]         kp_lock_shift,
    output logic [3:0]         kp_acquire_shift,
    output logic [3:0]         ki_shift,
    output logic [3:0]         dlev_shift,
    output logic [7:0]         lock_bound,
    output logic [5:0]         dlev_zero,

    // Code loads, one word long: fe, de, do, ee, eo, dlev, pi from bit 0
    output logic [6:0]         load,
    output logic [41:0]        load_values,     // six bits a code, fe in the lowest

    // Read-only fields
    input  logic [2:0]         train_step,
    input  logic [7:0]         step_status,
    input  logic               cal_fail,
    input  logic               locked,
    input  logic               prbs_ok,
    input  logic               mission_mode,
    input  logic               train_fail,
    input  logic               cal_busy,
    input  logic [3:0]         fail_latches,
    input  logic [15:0]        error_count,
    input  logic [5:0]         fe_trim,
    input  logic [5:0]         trim_de,
    input  logic [5:0]         trim_do,
    input  logic [5:0]         trim_ee,
    input  logic [5:0]         trim_eo,
    input  logic [5:0]         dlev,
    input  logic [5:0]         pi_code,
    input  logic [5:0]         phase_code,
    input  logic signed [14:0] integral,
    input  logic [12:0]        lock_words,
    input  logic [12:0]        origin_words,
    input  logic [5:0]         fe_even,
    input  logic [5:0]         fe_odd,
    input  logic [5:0]         dlev_found,
    input  logic [5:0]         zero_even,
    input  logic [5:0]         zero_odd,
    input  logic [10:0]        last_nonzero,
    input  logic               last_starved,
    input  logic [2:0]         window_count,
    input  logic               window_pass,
    input  logic [8:0]         probe_count,
    input  logic               probe_pass,
    input  logic signed [11:0] last_votes,
    input  logic [15:0]        last_travel,
    input  logic [10:0]        clean_words,
    input  logic               word_error,
    input  logic               starved,
    input  logic               clamped,
    input  logic               lock_lost,
    input  logic [7:0]         reacquisitions
);

    // ADDRESSES
    localparam logic [4:0] ADDR_CONTROL      = 5'h00;
    localparam logic [4:0] ADDR_CTLE         = 5'h01;
    localparam logic [4:0] ADDR_TRIM_RANGE   = 5'h02;
    localparam logic [4:0] ADDR_LOOP_GAIN    = 5'h03;
    localparam logic [4:0] ADDR_LOCK_BOUND   = 5'h04;
    localparam logic [4:0] ADDR_STATUS       = 5'h05;
    localparam logic [4:0] ADDR_CAL_RESULT   = 5'h06;
    localparam logic [4:0] ADDR_ERROR_COUNT  = 5'h07;
    localparam logic [4:0] ADDR_FE_TRIM      = 5'h08;
    localparam logic [4:0] ADDR_TRIM_DE      = 5'h09;
    localparam logic [4:0] ADDR_TRIM_DO      = 5'h0a;
    localparam logic [4:0] ADDR_TRIM_EE      = 5'h0b;
    localparam logic [4:0] ADDR_TRIM_EO      = 5'h0c;
    localparam logic [4:0] ADDR_DLEV         = 5'h0d;
    localparam logic [4:0] ADDR_PI_CODE      = 5'h0e;
    localparam logic [4:0] ADDR_INTEGRAL     = 5'h0f;
    localparam logic [4:0] ADDR_LOCK_WORDS   = 5'h10;
    localparam logic [4:0] ADDR_WORD_COUNT   = 5'h11;
    localparam logic [4:0] ADDR_FE_SPLIT     = 5'h12;
    localparam logic [4:0] ADDR_LOCK_NONZERO = 5'h13;
    localparam logic [4:0] ADDR_LOCK_VOTES   = 5'h14;
    localparam logic [4:0] ADDR_PRBS_RUN     = 5'h15;
    localparam logic [4:0] ADDR_LOCK_TRAVEL  = 5'h16;
    localparam logic [4:0] ADDR_DLEV_ZERO    = 5'h17;
    localparam logic [4:0] ADDR_DLEV_FOUND   = 5'h18;
    localparam logic [4:0] ADDR_ZERO_SPLIT   = 5'h19;
    localparam logic [4:0] ADDR_LOCK_PROBE   = 5'h1a;
    localparam logic [4:0] ADDR_LOCK_LOSS    = 5'h1b;

    logic [15:0] integral_wide, last_votes_wide;

    // Live registers, read back at once
    logic        prbs31_live, mission_live;
    logic [2:0]  ctle_live;
    logic [5:0]  low_live, high_live;
    logic [3:0]  kp_lock_live, kp_acquire_live, ki_live, dlev_shift_live;
    logic [7:0]  bound_live;
    logic [5:0]  zero_live;

    // Requests waiting for the next copy
    logic        start_write, start_pending;
    logic [6:0]  load_write, load_pending;
    logic [41:0] load_live;

    // WRITES
    assign start_write = reg_write && (reg_addr == ADDR_CONTROL) && reg_wdata[0];

    always_comb begin
        load_write = '0;
        if (reg_write) begin
            case (reg_addr)
                ADDR_FE_TRIM: load_write[0] = 1'b1;
                ADDR_TRIM_DE: load_write[1] = 1'b1;
                ADDR_TRIM_DO: load_write[2] = 1'b1;
                ADDR_TRIM_EE: load_write[3] = 1'b1;
                ADDR_TRIM_EO: load_write[4] = 1'b1;
                ADDR_DLEV:    load_write[5] = 1'b1;
                ADDR_PI_CODE: load_write[6] = 1'b1;
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk_2g or negedge rst_n) begin
        if (!rst_n) begin
            prbs31_live     <= 1'b0;
            mission_live    <= 1'b0;
            ctle_live       <= 3'd4;
            low_live        <= 6'd8;
            high_live       <= 6'd56;
            kp_lock_live    <= 4'd2;
            kp_acquire_live <= 4'd3;
            ki_live         <= 4'd8;
            dlev_shift_live <= 4'd7;
            bound_live      <= 8'd16;
            zero_live       <= 6'd32;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CONTROL: begin
                    prbs31_live  <= reg_wdata[1];
                    mission_live <= reg_wdata[2];
                end
                ADDR_CTLE:       ctle_live <= reg_wdata[2:0];
                ADDR_TRIM_RANGE: begin
                    low_live  <= reg_wdata[5:0];
                    high_live <= reg_wdata[13:8];
                end
                ADDR_LOOP_GAIN: begin
                    kp_lock_live    <= reg_wdata[3:0];
                    kp_acquire_live <= reg_wdata[7:4];
                    ki_live         <= reg_wdata[11:8];
                    dlev_shift_live <= reg_wdata[15:12];
                end
                ADDR_LOCK_BOUND: bound_live <= reg_wdata[7:0];
                ADDR_DLEV_ZERO:  zero_live  <= reg_wdata[5:0];
                default: ;
            endcase
        end
    end

    // Code values are taken only with their load request, so they need no reset
    always_ff @(posedge clk_2g) begin
        for (int i = 0; i < 7; i++) begin
            if (load_write[i]) load_live[6*i +: 6] <= reg_wdata[5:0];
        end
    end

    // COPIES FOR THE WORD CLOCK
    // A request written on the copy edge itself waits for the next word, so none is lost and
    // each reaches exactly one rise of clk_word.
    always_ff @(posedge clk_2g or negedge rst_n) begin
        if (!rst_n) begin
            start_pending    <= 1'b0;
            load_pending     <= '0;
            start            <= 1'b0;
            load             <= '0;
            prbs31           <= 1'b0;
            mission_request  <= 1'b0;
            ctle_setting     <= 3'd4;
            range_low        <= 6'd8;
            range_high       <= 6'd56;
            kp_lock_shift    <= 4'd2;
            kp_acquire_shift <= 4'd3;
            ki_shift         <= 4'd8;
            dlev_shift       <= 4'd7;
            lock_bound       <= 8'd16;
            dlev_zero        <= 6'd32;
        end else if (word_end && word_running) begin
            start_pending    <= start_write;
            load_pending     <= load_write;
            start            <= start_pending;
            load             <= load_pending;
            prbs31           <= prbs31_live;
            mission_request  <= mission_live;
            ctle_setting     <= ctle_live;
            range_low        <= low_live;
            range_high       <= high_live;
            kp_lock_shift    <= kp_lock_live;
            kp_acquire_shift <= kp_acquire_live;
            ki_shift         <= ki_live;
            dlev_shift       <= dlev_shift_live;
            lock_bound       <= bound_live;
            dlev_zero        <= zero_live;
        end else begin
            start_pending <= start_pending || start_write;
            load_pending  <= load_pending | load_write;
        end
    end

    always_ff @(posedge clk_2g) begin
        if (word_end && word_running) load_values <= load_live;
    end

    assign integral_wide   = {integral[14], integral};
    assign last_votes_wide = {{4{last_votes[11]}}, last_votes};

    // READS
    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:      reg_rdata = {13'd0, mission_live, prbs31_live, 1'b0};
            ADDR_CTLE:         reg_rdata = {13'd0, ctle_live};
            ADDR_TRIM_RANGE:   reg_rdata = {2'd0, high_live, 2'd0, low_live};
            ADDR_LOOP_GAIN:    reg_rdata = {dlev_shift_live, ki_live, kp_acquire_live, kp_lock_live};
            ADDR_LOCK_BOUND:   reg_rdata = {8'd0, bound_live};
            ADDR_STATUS:       reg_rdata = {train_fail, mission_mode, prbs_ok, locked, cal_fail,
                                            train_step, step_status};
            ADDR_CAL_RESULT:   reg_rdata = {cal_busy, 11'd0, fail_latches};
            ADDR_ERROR_COUNT:  reg_rdata = error_count;
            ADDR_FE_TRIM:      reg_rdata = {10'd0, fe_trim};
            ADDR_TRIM_DE:      reg_rdata = {10'd0, trim_de};
            ADDR_TRIM_DO:      reg_rdata = {10'd0, trim_do};
            ADDR_TRIM_EE:      reg_rdata = {10'd0, trim_ee};
            ADDR_TRIM_EO:      reg_rdata = {10'd0, trim_eo};
            ADDR_DLEV:         reg_rdata = {10'd0, dlev};
            ADDR_PI_CODE:      reg_rdata = {2'd0, phase_code, 2'd0, pi_code};
            ADDR_INTEGRAL:     reg_rdata = integral_wide;
            ADDR_LOCK_WORDS:   reg_rdata = {3'd0, lock_words};
            ADDR_WORD_COUNT:   reg_rdata = {3'd0, origin_words};
            ADDR_FE_SPLIT:     reg_rdata = {2'd0, fe_odd, 2'd0, fe_even};
            ADDR_LOCK_NONZERO: reg_rdata = {window_pass, last_starved, window_count, last_nonzero};
            ADDR_LOCK_VOTES:   reg_rdata = last_votes_wide;
            ADDR_PRBS_RUN:     reg_rdata = {word_error, 4'd0, clean_words};
            ADDR_LOCK_TRAVEL:  reg_rdata = last_travel;
            ADDR_DLEV_ZERO:    reg_rdata = {10'd0, zero_live};
            ADDR_DLEV_FOUND:   reg_rdata = {10'd0, dlev_found};
            ADDR_ZERO_SPLIT:   reg_rdata = {2'd0, zero_odd, 2'd0, zero_even};
            ADDR_LOCK_PROBE:   reg_rdata = {probe_pass, 6'd0, probe_count};
            ADDR_LOCK_LOSS:    reg_rdata = {lock_lost, 3'd0, reacquisitions, 2'd0, clamped, starved};
            default:           reg_rdata = '0;
        endcase
    end

endmodule
