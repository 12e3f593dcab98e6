// Second-order bang-bang loop filter and the phase accumulator it drives.
module cdr_loop #(
    parameter int FRACTION = 12  // fractional bits of a code
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic signed [6:0]          word_votes,
    input  logic                       enable,
    input  logic                       clear_integral,
    input  logic [3:0]                 kp_shift,       // proportional step 2^-kp_shift code
    input  logic [3:0]                 ki_shift,       // integral step 2^-ki_shift code a word
    input  logic                       load,           // place the accumulator on a whole code
    input  logic [5:0]                 load_code,
    output logic [5:0]                 phase_code,     // whole codes of the accumulator
    output logic signed [FRACTION+2:0] integral        // codes a word
);

    localparam int PHASE_BITS    = FRACTION + 6;
    localparam int INTEGRAL_BITS = FRACTION + 3;
    localparam logic signed [INTEGRAL_BITS:0] INTEGRAL_MAX = {2'b00, {(INTEGRAL_BITS - 1){1'b1}}};
    localparam logic signed [INTEGRAL_BITS:0] INTEGRAL_MIN = {2'b11, {(INTEGRAL_BITS - 1){1'b0}}};
    localparam logic signed [INTEGRAL_BITS:0] INTEGRAL_ONE = 1;
    localparam logic [PHASE_BITS-1:0]         PHASE_ONE    = 1;

    logic [3:0]                      kp_limited, ki_limited;
    logic [PHASE_BITS-1:0]           proportional;    // registered, the gains are static
    logic signed [INTEGRAL_BITS:0]   ki_step;
    logic signed [INTEGRAL_BITS:0]   integral_wide, integral_sum;
    logic signed [INTEGRAL_BITS-1:0] integral_next;
    logic [PHASE_BITS-1:0]           phase_step;
    logic [PHASE_BITS-1:0]           phase;           // modulo 64 codes, never clamped
    logic                            vote_up, vote_down;

    // GAINS
    assign kp_limited = (kp_shift > 4'(FRACTION)) ? 4'(FRACTION) : kp_shift;
    assign ki_limited = (ki_shift > 4'(FRACTION)) ? 4'(FRACTION) : ki_shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            proportional <= '0;
            ki_step      <= '0;
        end else begin
            proportional <= PHASE_ONE << (4'(FRACTION) - kp_limited);
            ki_step      <= INTEGRAL_ONE <<< (4'(FRACTION) - ki_limited);
        end
    end

    assign vote_up   = (word_votes > 7'sd0);
    assign vote_down = (word_votes < 7'sd0);

    // INTEGRAL PATH
    assign integral_wide = {integral[INTEGRAL_BITS-1], integral};
    assign integral_sum  = vote_up ? integral_wide + ki_step
                         : vote_down ? integral_wide - ki_step
                         : integral_wide;
    assign integral_next = (integral_sum > INTEGRAL_MAX) ? INTEGRAL_MAX[INTEGRAL_BITS-1:0]
                         : (integral_sum < INTEGRAL_MIN) ? INTEGRAL_MIN[INTEGRAL_BITS-1:0]
                         : integral_sum[INTEGRAL_BITS-1:0];

    // PHASE STEP
    // The phase takes the integral of the previous word, so the two adders work side by side.
    // The sum wraps modulo 64 codes on purpose: a lock point near code 63 must cross to code 0.
    assign phase_step = vote_up ? PHASE_BITS'(integral) + proportional
                      : vote_down ? PHASE_BITS'(integral) - proportional
                      : PHASE_BITS'(integral);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            integral <= '0;
        end else begin
            if (load) begin
                phase <= {load_code, FRACTION'(0)};
            end else if (enable) begin
                phase    <= phase + phase_step;
                integral <= integral_next;
            end
            if (clear_integral) begin
                integral <= '0;
            end
        end
    end

    assign phase_code = phase[PHASE_BITS-1:FRACTION];

endmodule
