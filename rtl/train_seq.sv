// Training sequence from offset calibration to mission mode, with time-outs and step status.
module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mission_request,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        dlev_steady,
    input  logic        lock_seen,
    input  logic        lock_drop,      // loss of lock met this word
    input  logic [10:0] clean_words,
    output logic [2:0]  train_step,
    output logic [7:0]  step_status,    // two bits a step: 0 not run, 1 running, 2 passed, 3 failed
    output logic        cal_start,      // one word on entering offset calibration
    output logic        cal,
    output logic        adapt_enable,
    output logic        loop_enable,
    output logic        full_gain,
    output logic        steady_enable,
    output logic        lock_enable,
    output logic        prbs_enable,
    output logic        prbs_clear,
    output logic        locked,
    output logic        prbs_ok,
    output logic        mission_mode,
    output logic        train_fail,
    output logic        reacquiring,    // a loss of lock in mission mode since the start
    output logic        reacquire,      // one word on leaving mission mode for step 2
    output logic [7:0]  reacquisitions, // since the start, held at 255
    output logic [12:0] origin_words,   // words since the start, or since reset before it, held at 8191
    output logic [12:0] lock_words      // origin_words when lock was first declared
);

    localparam logic [2:0] STEP_IDLE      = 3'd0;
    localparam logic [2:0] STEP_OFFSET    = 3'd1;
    localparam logic [2:0] STEP_THRESHOLD = 3'd2;
    localparam logic [2:0] STEP_LOCK      = 3'd3;
    localparam logic [2:0] STEP_PRBS      = 3'd4;
    localparam logic [2:0] STEP_MISSION   = 3'd5;
    localparam logic [2:0] STEP_FAILED    = 3'd7;

    localparam logic [1:0] NOT_RUN = 2'd0;
    localparam logic [1:0] RUNNING = 2'd1;
    localparam logic [1:0] PASSED  = 2'd2;
    localparam logic [1:0] FAILED  = 2'd3;

    // Time-outs in words
    localparam logic [12:0] OFFSET_LIMIT = 13'd2048;
    localparam logic [12:0] LOCK_LIMIT   = 13'd4000;  // from the start, shared by threshold and lock
    localparam logic [12:0] PRBS_LIMIT   = 13'd4096;
    localparam logic [10:0] PRBS_CLEAN   = 11'd1024;

    logic [12:0] step_words;
    logic [12:0] start_words;   // words since the last start or re-acquisition, held at 8191
    logic        lock_out, step_out;

    assign lock_out  = (start_words >= LOCK_LIMIT);
    assign reacquire = (train_step == STEP_MISSION) && lock_drop && !start;

    always_comb begin
        case (train_step)
            STEP_OFFSET: step_out = (step_words >= OFFSET_LIMIT);
            STEP_PRBS:   step_out = (step_words >= PRBS_LIMIT);
            default:     step_out = 1'b0;
        endcase
    end

    // WORD COUNTERS
    // Every start clears both. The shared time-out of steps 2 and 3 restarts with a
    // re-acquisition.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            origin_words <= '0;
        end else if (start) begin
            origin_words <= '0;
        end else if (origin_words != 13'h1fff) begin
            origin_words <= origin_words + 13'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_words <= '0;
        end else if (start || reacquire) begin
            start_words <= '0;
        end else if (start_words != 13'h1fff) begin
            start_words <= start_words + 13'd1;
        end
    end

    // STEPS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_step     <= STEP_IDLE;
            step_status    <= '0;
            step_words     <= '0;
            cal_start      <= 1'b0;
            prbs_clear     <= 1'b0;
            locked         <= 1'b0;
            prbs_ok        <= 1'b0;
            lock_words     <= '0;
            reacquiring    <= 1'b0;
            reacquisitions <= '0;
        end else begin
            cal_start  <= 1'b0;
            prbs_clear <= 1'b0;
            if (step_words != 13'h1fff) begin
                step_words <= step_words + 13'd1;
            end

            if (start) begin
                train_step     <= STEP_OFFSET;
                step_status    <= {NOT_RUN, NOT_RUN, NOT_RUN, RUNNING};
                step_words     <= '0;
                cal_start      <= 1'b1;
                locked         <= 1'b0;
                prbs_ok        <= 1'b0;
                lock_words     <= '0;
                reacquiring    <= 1'b0;
                reacquisitions <= '0;
            end else if (reacquire) begin
                // RE-ACQUISITION
                // Trims and the CTLE code stay, and dlev and the phase go on from where they
                // stand. The PRBS check has passed, so lock leads straight back to mission mode.
                train_step       <= STEP_THRESHOLD;
                step_status[3:2] <= RUNNING;
                step_status[5:4] <= NOT_RUN;
                step_words       <= '0;
                locked           <= 1'b0;
                reacquiring      <= 1'b1;
                if (reacquisitions != 8'hff) begin
                    reacquisitions <= reacquisitions + 8'd1;
                end
            end else begin
                case (train_step)
                    STEP_OFFSET: begin
                        if (cal_done) begin
                            if (cal_fail) begin
                                train_step       <= STEP_FAILED;
                                step_status[1:0] <= FAILED;
                            end else begin
                                train_step       <= STEP_THRESHOLD;
                                step_status[1:0] <= PASSED;
                                step_status[3:2] <= RUNNING;
                                step_words       <= '0;
                            end
                        end else if (step_out) begin
                            train_step       <= STEP_FAILED;
                            step_status[1:0] <= FAILED;
                        end
                    end

                    STEP_THRESHOLD: begin
                        if (dlev_steady) begin
                            train_step       <= STEP_LOCK;
                            step_status[3:2] <= PASSED;
                            step_status[5:4] <= RUNNING;
                            step_words       <= '0;
                        end else if (lock_out) begin
                            train_step       <= STEP_FAILED;
                            step_status[3:2] <= FAILED;
                        end
                    end

                    STEP_LOCK: begin
                        if (lock_seen && reacquiring) begin
                            train_step       <= STEP_MISSION;
                            step_status[5:4] <= PASSED;
                            locked           <= 1'b1;
                        end else if (lock_seen) begin
                            train_step       <= STEP_PRBS;
                            step_status[5:4] <= PASSED;
                            step_status[7:6] <= RUNNING;
                            step_words       <= '0;
                            prbs_clear       <= 1'b1;
                            locked           <= 1'b1;
                            lock_words       <= origin_words;
                        end else if (lock_out) begin
                            train_step       <= STEP_FAILED;
                            step_status[5:4] <= FAILED;
                        end
                    end

                    STEP_PRBS: begin
                        if (!prbs_ok && clean_words >= PRBS_CLEAN) begin
                            prbs_ok          <= 1'b1;
                            step_status[7:6] <= PASSED;
                        end else if (!prbs_ok && step_out) begin
                            train_step       <= STEP_FAILED;
                            step_status[7:6] <= FAILED;
                        end else if (prbs_ok && mission_request) begin
                            train_step <= STEP_MISSION;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // STEP OUTPUTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal <= 1'b0;
        end else begin
            cal <= (train_step == STEP_OFFSET) && !cal_done && !start;
        end
    end

    // dlev is the reference of the phase detector, so it keeps adapting in mission mode.
    assign adapt_enable = (train_step == STEP_THRESHOLD) || (train_step == STEP_LOCK) || (train_step == STEP_PRBS)
                          || (train_step == STEP_MISSION);
    assign loop_enable  = adapt_enable;
    assign full_gain    = (train_step != STEP_THRESHOLD);
    assign steady_enable = (train_step == STEP_THRESHOLD) || (train_step == STEP_LOCK);
    assign lock_enable   = (train_step == STEP_LOCK) || (train_step == STEP_PRBS) || (train_step == STEP_MISSION);
    assign prbs_enable  = (train_step == STEP_PRBS) || (train_step == STEP_MISSION);
    assign mission_mode = (train_step == STEP_MISSION);
    assign train_fail   = (train_step == STEP_FAILED);

endmodule
