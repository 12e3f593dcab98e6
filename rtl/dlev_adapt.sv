// Error-threshold adaptation by sign-sign LMS on samples decided as 1.
module dlev_adapt (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [6:0] word_levels,
    input  logic              enable,
    input  logic              cal_write,    // offset calibration sets the code
    input  logic [5:0]        cal_code,
    input  logic [3:0]        step_shift,   // 2^-step_shift code a sample
    input  logic              load,
    input  logic [5:0]        load_code,
    input  logic              probe,        // drives probe_code while the lock probe runs
    input  logic [5:0]        probe_code,
    output logic [5:0]        dlev,
    output logic [5:0]        trained       // the adapted code, whatever is driven
);

    localparam int FRACTION = 10;
    localparam logic signed [FRACTION+7:0] LEVEL_MAX = {2'b00, {(FRACTION + 6){1'b1}}};

    logic [FRACTION+5:0]       level;
    logic [3:0]                shift_limited;
    logic signed [FRACTION+7:0] step, level_sum;

    assign shift_limited = (step_shift > 4'(FRACTION)) ? 4'(FRACTION) : step_shift;
    assign step          = $signed({{(FRACTION + 1){word_levels[6]}}, word_levels}) <<< (4'(FRACTION) - shift_limited);
    assign level_sum     = $signed({2'b00, level}) + step;

    // SATURATING ACCUMULATOR
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= {6'd32, FRACTION'(0)};
        end else if (cal_write) begin
            level <= {cal_code, FRACTION'(0)};
        end else if (load) begin
            level <= {load_code, FRACTION'(0)};
        end else if (enable) begin
            if (level_sum < 0) begin
                level <= '0;
            end else if (level_sum > LEVEL_MAX) begin
                level <= LEVEL_MAX[FRACTION+5:0];
            end else begin
                level <= level_sum[FRACTION+5:0];
            end
        end
    end

    assign trained = level[FRACTION+5:FRACTION];
    assign dlev    = probe ? probe_code : trained;

endmodule
