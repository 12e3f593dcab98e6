// Offset calibration of the trims and the error path's zero by successive approximation.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] data_word,
    input  logic [31:0] err_word,
    input  logic [5:0]  range_low,     // working range of the latch trims
    input  logic [5:0]  range_high,
    input  logic [4:0]  load,          // fe, de, do, ee, eo, honoured only while idle
    input  logic [29:0] load_values,   // six bits a code, fe in the lowest
    input  logic [5:0]  dlev_default,  // dlev while the front-end trim is searched
    output logic [5:0]  fe_trim,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [5:0]  fe_even,       // front-end code found on each data latch
    output logic [5:0]  fe_odd,
    output logic        dlev_write,    // dlev takes dlev_value on this clock
    output logic [5:0]  dlev_value,
    output logic [5:0]  dlev_found,    // zero of the error path, the mean of the next two
    output logic [5:0]  zero_even,     // dlev code of zero threshold found on each error latch
    output logic [5:0]  zero_odd,
    output logic        busy,
    output logic        done,          // one word at the end of the sequence
    output logic        fail,
    output logic [3:0]  fail_latches   // de, do, ee, eo
);

    localparam logic [5:0] MID_CODE = 6'd32;

    // Words to wait after a trim write and words to count. The wait covers 4 words of
    // sampler-to-logic latency and the 2 words that the gearbox and the word register add.
    localparam logic [2:0] SETTLE_WORDS = 3'd6;
    localparam logic [2:0] COUNT_WORDS  = 3'd4;

    // Search order
    localparam logic [2:0] FE_ON_DE   = 3'd0;
    localparam logic [2:0] FE_ON_DO   = 3'd1;
    localparam logic [2:0] DLEV_ON_EE = 3'd2;
    localparam logic [2:0] DLEV_ON_EO = 3'd3;
    localparam logic [2:0] LATCH_DE   = 3'd4;
    localparam logic [2:0] LATCH_DO   = 3'd5;
    localparam logic [2:0] LATCH_EE   = 3'd6;
    localparam logic [2:0] LATCH_EO   = 3'd7;

    typedef enum logic [1:0] {CAL_IDLE, CAL_SETTLE, CAL_COUNT, CAL_DECIDE} cal_state_t;

    cal_state_t  state;
    logic [2:0]  target, target_next;
    logic [2:0]  bit_index;
    logic        checking;      // the result is being counted once more
    logic [5:0]  sar_code, sar_next;
    logic [5:0]  applied, apply_value;
    logic [2:0]  timer;
    logic [6:0]  ones;
    logic [15:0] data_even, data_odd, err_even, err_odd, picked;
    logic [4:0]  picked_ones;
    logic        decide_high, decide_low;
    logic [5:0]  raw_trial;
    logic [5:0]  low_bound, high_bound, next_low, next_high;
    logic        latch_target, fe_target;
    logic        bound_fail;
    logic        finished;
    logic [5:0]  fe_mean, zero_mean;
    logic        dlev_next;
    logic [1:0]  latch_index;

    // DECISIONS OF THE LATCH UNDER TRIM
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            data_even[i] = data_word[2*i];
            data_odd[i]  = data_word[2*i+1];
            err_even[i]  = err_word[2*i];
            err_odd[i]   = err_word[2*i+1];
        end
    end

    assign picked = (target == FE_ON_DE || target == LATCH_DE) ? data_even
                  : (target == FE_ON_DO || target == LATCH_DO) ? data_odd
                  : (target == DLEV_ON_EE || target == LATCH_EE) ? err_even
                  : err_odd;

    always_comb begin
        picked_ones = '0;
        for (int i = 0; i < 16; i++) begin
            picked_ones = picked_ones + 5'(picked[i]);
        end
    end

    // A decision of 1 with the input shorted means the threshold is still below the input, so the
    // code must rise. This holds for dlev too, because the error-latch input is the shorted
    // buffer's output less the dlev threshold. An even split of the 64 decisions counts as neither.
    assign decide_high = (ones > 7'd32);
    assign decide_low  = (ones < 7'd32);

    // SEARCH BOUNDS
    // The front-end trim and dlev have no overpowered end codes and search their whole range.
    // A front-end trim that ends at code 0 or 63 raises no cal_fail, because the data-latch trims
    // take what is left and flag their latch if they cannot.
    assign latch_target = (target >= LATCH_DE);
    assign fe_target    = (target == FE_ON_DE) || (target == FE_ON_DO);
    assign low_bound    = latch_target ? range_low : 6'd0;
    assign high_bound   = latch_target ? range_high : 6'd63;
    assign next_low     = (target_next >= LATCH_DE) ? range_low : 6'd0;
    assign next_high    = (target_next >= LATCH_DE) ? range_high : 6'd63;

    function automatic logic [5:0] clamp(input logic [5:0] value, input logic [5:0] low,
                                         input logic [5:0] high);
        if (value > high) begin
            return high;
        end else if (value < low) begin
            return low;
        end
        return value;
    endfunction

    // NEXT TRIAL
    assign raw_trial   = sar_code | (6'd1 << bit_index);
    assign sar_next    = decide_high ? raw_trial : sar_code;
    assign bound_fail  = !fe_target && ((applied == high_bound && decide_high)
                                        || (applied == low_bound && decide_low));
    assign finished    = checking && (target == LATCH_EO);
    assign fe_mean     = 6'(({1'b0, fe_even} + {1'b0, applied} + 7'd1) >> 1);
    assign zero_mean   = 6'(({1'b0, zero_even} + {1'b0, applied} + 7'd1) >> 1);
    assign latch_index = target[1:0];  // dlev searches flag the error latch they ran on
    assign target_next = checking ? target + 3'd1 : target;

    always_comb begin
        if (!checking) begin
            if (bit_index == 3'd0) begin
                apply_value = clamp(sar_next, low_bound, high_bound);
            end else begin
                apply_value = clamp(sar_next | (6'd1 << (bit_index - 3'd1)), low_bound, high_bound);
            end
        end else begin
            apply_value = clamp(MID_CODE, next_low, next_high);
        end
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= CAL_IDLE;
            target       <= FE_ON_DE;
            bit_index    <= 3'd5;
            checking     <= 1'b0;
            sar_code     <= '0;
            applied      <= MID_CODE;
            timer        <= '0;
            ones         <= '0;
            fe_trim      <= MID_CODE;
            trim_de      <= MID_CODE;
            trim_do      <= MID_CODE;
            trim_ee      <= MID_CODE;
            trim_eo      <= MID_CODE;
            fe_even      <= MID_CODE;
            fe_odd       <= MID_CODE;
            dlev_found   <= MID_CODE;
            zero_even    <= MID_CODE;
            zero_odd     <= MID_CODE;
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_latches <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state        <= CAL_SETTLE;
                target       <= FE_ON_DE;
                bit_index    <= 3'd5;
                checking     <= 1'b0;
                sar_code     <= '0;
                applied      <= MID_CODE;
                timer        <= '0;
                fe_trim      <= MID_CODE;
                trim_de      <= MID_CODE;
                trim_do      <= MID_CODE;
                trim_ee      <= MID_CODE;
                trim_eo      <= MID_CODE;
                fail         <= 1'b0;
                fail_latches <= '0;
            end else begin
                case (state)
                    CAL_IDLE: begin
                        if (load[0]) fe_trim <= load_values[5:0];
                        if (load[1]) trim_de <= load_values[11:6];
                        if (load[2]) trim_do <= load_values[17:12];
                        if (load[3]) trim_ee <= load_values[23:18];
                        if (load[4]) trim_eo <= load_values[29:24];
                    end

                    // Decisions already in the pipeline were made with the previous code.
                    CAL_SETTLE: begin
                        timer <= timer + 3'd1;
                        if (timer == SETTLE_WORDS - 3'd1) begin
                            state <= CAL_COUNT;
                            timer <= '0;
                            ones  <= '0;
                        end
                    end

                    CAL_COUNT: begin
                        timer <= timer + 3'd1;
                        ones  <= ones + 7'(picked_ones);
                        if (timer == COUNT_WORDS - 3'd1) begin
                            state <= CAL_DECIDE;
                        end
                    end

                    default: begin
                        timer <= '0;
                        if (!checking) begin
                            sar_code <= sar_next;
                            if (bit_index == 3'd0) begin
                                checking <= 1'b1;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end else begin
                            if (bound_fail) begin
                                fail                      <= 1'b1;
                                fail_latches[latch_index] <= 1'b1;
                            end
                            if (target == FE_ON_DE)   fe_even   <= applied;
                            if (target == FE_ON_DO)   fe_odd    <= applied;
                            if (target == DLEV_ON_EE) zero_even <= applied;
                            if (target == DLEV_ON_EO) begin
                                zero_odd   <= applied;
                                dlev_found <= zero_mean;
                            end
                            target    <= target_next;
                            bit_index <= 3'd5;
                            checking  <= 1'b0;
                            sar_code  <= '0;
                        end

                        if (finished) begin
                            state <= CAL_IDLE;
                            done  <= 1'b1;
                        end else begin
                            state   <= CAL_SETTLE;
                            applied <= apply_value;
                            case (target_next)
                                FE_ON_DE, FE_ON_DO: fe_trim <= apply_value;
                                LATCH_DE:           trim_de <= apply_value;
                                LATCH_DO:           trim_do <= apply_value;
                                LATCH_EE:           trim_ee <= apply_value;
                                LATCH_EO:           trim_eo <= apply_value;
                                default: ;  // dlev is written through dlev_write
                            endcase
                            // Both data latches are trimmed with the mean of the two front-end codes.
                            if (checking && target == FE_ON_DO) begin
                                fe_trim <= fe_mean;
                            end
                        end
                    end
                endcase
            end
        end
    end

    // DLEV WRITES
    // dlev sits in dlev_adapt, which takes these writes on the same edge as a trim register, so a
    // dlev trial sees the same settling wait as a trim trial. The error path's zero is loaded once
    // both error latches have been searched, and held through the latch trim searches.
    assign dlev_next = (target_next == DLEV_ON_EE) || (target_next == DLEV_ON_EO);

    always_comb begin
        dlev_write = 1'b0;
        dlev_value = apply_value;
        if (start) begin
            dlev_write = 1'b1;
            dlev_value = dlev_default;
        end else if (state == CAL_DECIDE && !finished) begin
            if (checking && target == DLEV_ON_EO) begin
                dlev_write = 1'b1;
                dlev_value = zero_mean;
            end else if (dlev_next) begin
                dlev_write = 1'b1;
            end
        end
    end

    assign busy = (state != CAL_IDLE);

endmodule
