// Lock and threshold-steadiness detection judged on the loop state and an eye probe.
module lock_detect #(
    parameter int FRACTION = 12  // fractional bits of the loop registers
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       steady_enable,
    input  logic                       lock_enable,
    input  logic                       probe_enable,    // lock is still to be declared
    input  logic                       watch_enable,    // lock has been declared
    input  logic                       clear_loss,      // training starts
    input  logic signed [6:0]          word_votes,
    input  logic [5:0]                 word_nonzero,
    input  logic [5:0]                 word_above,      // ones that also cleared dlev
    input  logic [5:0]                 word_below,      // ones under dlev
    input  logic signed [FRACTION+2:0] integral,
    input  logic [3:0]                 ki_shift,
    input  logic [7:0]                 lock_bound,      // integral travel allowed in a window, in integral steps
    input  logic [5:0]                 dlev,            // trained code, not the one the probe drives
    input  logic [5:0]                 dlev_zero,       // error path's zero from offset calibration
    output logic                       dlev_steady,     // within +-1 code of its reference for 256 words
    output logic                       probe_level,     // dlev driven at a probe level
    output logic                       probe_upper,     // the upper probe level, else the lower
    output logic                       probe_hold,      // loop votes and dlev adaptation held
    output logic                       window_pass,
    output logic                       lock_seen,       // two windows in a row and then the probe passed
    output logic [8:0]                 probe_count,     // ones on the wrong side of the probe levels
    output logic                       probe_pass,
    output logic [10:0]                last_nonzero,
    output logic                       last_starved,    // the last window counted toward starvation
    output logic [2:0]                 window_count,    // windows ended, wrapping
    output logic signed [11:0]         last_votes,
    output logic [FRACTION+3:0]        last_travel,     // integral travel over the last window
    output logic                       starved,         // four starved windows in a row after lock
    output logic                       clamped,         // the integral reached its clamp after lock
    output logic                       lock_lost,
    output logic                       lock_drop        // one word as either cause is met
);

    localparam int INTEGRAL_BITS = FRACTION + 3;
    localparam logic [INTEGRAL_BITS+8:0] BOUND_ONE = 1;
    localparam logic signed [INTEGRAL_BITS-1:0] INTEGRAL_MAX = {1'b0, {(INTEGRAL_BITS - 1){1'b1}}};
    localparam logic signed [INTEGRAL_BITS-1:0] INTEGRAL_MIN = {1'b1, {(INTEGRAL_BITS - 1){1'b0}}};

    // Nonzero votes a 32-word window needs. It stands under the least window of a true lock at
    // every corner of the model bench (5 at ff_cold), and a detector that cannot vote gives 0.
    localparam logic [10:0] VOTE_FLOOR = 11'd3;

    // A window also starves when the adapted dlev lies within this many codes of the error
    // path's zero. With no signal the ones are noise, which gives plenty of random votes, and the
    // LMS takes dlev to the zero. The least eye leaves it 4 to 5 codes above.
    localparam logic [6:0] ZERO_CODES = 7'd2;

    // Eye probe: at each level the wait covers the sampler-to-logic latency as in offset
    // calibration, and 256 samples are counted. At most PROBE_LIMIT ones may lie under the lower
    // level or above the upper one, both levels taken together.
    localparam logic [3:0] PROBE_SETTLE = 4'd6;
    localparam logic [3:0] PROBE_WORDS  = 4'd8;
    localparam logic [8:0] PROBE_LIMIT  = 9'd8;

    // DLEV STEADINESS
    logic [5:0] steady_reference;
    logic [8:0] steady_words;
    logic       dlev_moved;

    assign dlev_moved = ({1'b0, dlev} > {1'b0, steady_reference} + 7'd1)
                        || ({1'b0, steady_reference} > {1'b0, dlev} + 7'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            steady_reference <= '0;
            steady_words     <= '0;
            dlev_steady      <= 1'b0;
        end else if (!steady_enable) begin
            steady_reference <= dlev;
            steady_words     <= '0;
            dlev_steady      <= 1'b0;
        end else begin
            if (dlev_moved) begin
                steady_reference <= dlev;
                steady_words     <= '0;
                dlev_steady      <= 1'b0;
            end else if (steady_words == 9'd255) begin
                dlev_steady <= 1'b1;
            end else begin
                steady_words <= steady_words + 9'd1;
            end
        end
    end

    // LOCK WINDOW
    // A window restarts every 32 words. Its votes must balance within 1/8 of the nonzero votes,
    // with at least VOTE_FLOOR nonzero, while the integral and dlev stay put.
    logic [4:0]                     window_words;
    logic signed [11:0]             window_votes, votes_total;
    logic [10:0]                    votes_magnitude;
    logic [10:0]                    window_nonzero, nonzero_total;
    logic signed [INTEGRAL_BITS-1:0] integral_start;
    logic [5:0]                     window_dlev;
    logic                           window_dlev_moved;
    logic signed [INTEGRAL_BITS:0]  integral_travel;
    logic [INTEGRAL_BITS:0]         travel_magnitude;
    logic [INTEGRAL_BITS+8:0]       travel_bound;
    logic [3:0]                     ki_limited;
    logic                           pass_now;
    logic                           window_starved;
    logic [1:0]                     passes;

    typedef enum logic [1:0] {PROBE_OFF, PROBE_SETTLING, PROBE_COUNTING, PROBE_RESTORING} probe_state_t;

    probe_state_t probe_state;
    logic [3:0]   probe_timer;
    logic [8:0]   probe_total;
    logic         probe_start;

    assign votes_total      = window_votes + 12'(word_votes);
    assign nonzero_total    = window_nonzero + 11'(word_nonzero);
    assign votes_magnitude  = 11'((votes_total < 0) ? -votes_total : votes_total);
    assign integral_travel  = $signed({integral[INTEGRAL_BITS-1], integral})
                              - $signed({integral_start[INTEGRAL_BITS-1], integral_start});
    assign travel_magnitude = (integral_travel < 0) ? -integral_travel : integral_travel;
    assign ki_limited       = (ki_shift > 4'(FRACTION)) ? 4'(FRACTION) : ki_shift;
    assign travel_bound     = (BOUND_ONE * lock_bound) << (4'(FRACTION) - ki_limited);
    assign window_dlev_moved = ({1'b0, dlev} > {1'b0, window_dlev} + 7'd1)
                               || ({1'b0, window_dlev} > {1'b0, dlev} + 7'd1);

    assign pass_now = (nonzero_total >= VOTE_FLOOR)
                      && ({votes_magnitude, 3'b000} <= {3'b000, nonzero_total})
                      && ({8'd0, travel_magnitude} <= travel_bound)
                      && !window_dlev_moved;

    assign window_starved = (nonzero_total < VOTE_FLOOR) || ({1'b0, dlev} <= {1'b0, dlev_zero} + ZERO_CODES);

    // The second pass in a row starts the probe while lock is still to be declared.
    assign probe_start    = (window_words == 5'd31) && pass_now && (passes != 2'd0) && probe_enable && !lock_seen;
    assign probe_total    = probe_count + 9'(probe_upper ? word_above : word_below);
    assign probe_level    = (probe_state == PROBE_SETTLING) || (probe_state == PROBE_COUNTING);
    assign probe_hold     = (probe_state != PROBE_OFF);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_words   <= '0;
            window_votes   <= '0;
            window_nonzero <= '0;
            integral_start <= '0;
            window_dlev    <= '0;
            window_pass    <= 1'b0;
            passes         <= '0;
            lock_seen      <= 1'b0;
            last_nonzero   <= '0;
            last_starved   <= 1'b0;
            window_count   <= '0;
            last_votes     <= '0;
            last_travel    <= '0;
            probe_state    <= PROBE_OFF;
            probe_upper    <= 1'b0;
            probe_timer    <= '0;
            probe_count    <= '0;
            probe_pass     <= 1'b0;
        end else if (!lock_enable) begin
            window_words   <= '0;
            window_votes   <= '0;
            window_nonzero <= '0;
            integral_start <= integral;
            window_dlev    <= dlev;
            window_pass    <= 1'b0;
            passes         <= '0;
            lock_seen      <= 1'b0;
            probe_state    <= PROBE_OFF;
            probe_upper    <= 1'b0;
            probe_timer    <= '0;
        end else if (probe_hold) begin
            // EYE PROBE
            // In a true lock the ones gather around the adapted dlev, so hardly any lies under
            // the lower level or over the upper one. A loop that samples the transitions puts
            // about half the ones near zero, under the lower level while dlev is still high.
            // At the detector's second zero crossing dlev settles low between the ones near zero
            // and those at the full level, and the full-level half clears the upper level.
            probe_timer <= probe_timer + 4'd1;
            case (probe_state)
                PROBE_SETTLING: begin
                    if (probe_timer == PROBE_SETTLE - 4'd1) begin
                        probe_state <= PROBE_COUNTING;
                        probe_timer <= '0;
                    end
                end
                PROBE_COUNTING: begin
                    probe_count <= probe_total;
                    if (probe_timer == PROBE_WORDS - 4'd1) begin
                        probe_timer <= '0;
                        if (!probe_upper) begin
                            probe_state <= PROBE_SETTLING;
                            probe_upper <= 1'b1;
                        end else begin
                            probe_state <= PROBE_RESTORING;
                            probe_upper <= 1'b0;
                            probe_pass  <= (probe_total <= PROBE_LIMIT);
                        end
                    end
                end
                default: begin
                    if (probe_timer == PROBE_SETTLE - 4'd1) begin
                        probe_state    <= PROBE_OFF;
                        probe_timer    <= '0;
                        window_words   <= '0;
                        window_votes   <= '0;
                        window_nonzero <= '0;
                        integral_start <= integral;
                        window_dlev    <= dlev;
                        if (probe_pass) begin
                            lock_seen <= 1'b1;
                        end else begin
                            passes <= '0;
                        end
                    end
                end
            endcase
        end else begin
            window_words <= window_words + 5'd1;
            if (window_words == 5'd31) begin
                window_votes   <= '0;
                window_nonzero <= '0;
                integral_start <= integral;
                window_dlev    <= dlev;
                window_pass    <= pass_now;
                last_nonzero   <= nonzero_total;
                last_starved   <= window_starved;
                window_count   <= window_count + 3'd1;
                last_votes     <= votes_total;
                last_travel    <= travel_magnitude;
                if (!pass_now) begin
                    passes <= '0;
                end else if (passes != 2'd2) begin
                    passes <= passes + 2'd1;
                end
                if (probe_start) begin
                    probe_state <= PROBE_SETTLING;
                    probe_timer <= '0;
                    probe_count <= '0;
                end
            end else begin
                window_votes   <= votes_total;
                window_nonzero <= nonzero_total;
            end
        end
    end

    // LOSS OF LOCK
    // A single starved window is no proof, so starvation takes STARVE_WINDOWS starved windows
    // in a row. watch_enable gates the setting only. Both causes
    // are held until training starts again, so a failed step keeps them for the host.
    localparam logic [1:0] STARVE_WINDOWS = 2'd3;  // starved windows before the last one

    logic [1:0] starve_run;
    logic       starve_now, clamp_now;

    assign starve_now = watch_enable && (window_words == 5'd31) && !probe_hold && window_starved
                        && (starve_run == STARVE_WINDOWS);
    assign clamp_now  = watch_enable && (integral == INTEGRAL_MAX || integral == INTEGRAL_MIN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            starve_run <= '0;
            starved    <= 1'b0;
            clamped    <= 1'b0;
            lock_drop  <= 1'b0;
        end else begin
            lock_drop <= (starve_now || clamp_now) && !clear_loss;
            if (!watch_enable || clear_loss) begin
                starve_run <= '0;
            end else if (window_words == 5'd31 && !probe_hold) begin
                if (!window_starved) begin
                    starve_run <= '0;
                end else if (starve_run != STARVE_WINDOWS) begin
                    starve_run <= starve_run + 2'd1;
                end
            end
            if (clear_loss) begin
                starved <= 1'b0;
                clamped <= 1'b0;
            end else begin
                if (starve_now) starved <= 1'b1;
                if (clamp_now) clamped <= 1'b1;
            end
        end
    end

    assign lock_lost = starved || clamped;

endmodule
