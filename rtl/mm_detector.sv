// Baud-rate Mueller-Muller votes and error-slicer signs of one word.
module mm_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [31:0]       data_word,
    input  logic [31:0]       err_word,
    output logic signed [6:0] word_votes,    // sum of d(k-1)e(k) - d(k)e(k-1) over pairs with both d = 1
    output logic [5:0]        word_nonzero,  // pairs with a nonzero vote
    output logic signed [6:0] word_levels,   // e = 1 counts +1, e = 0 counts -1, on samples with d = 1
    output logic [5:0]        word_above,    // samples with d = 1 and e = 1
    output logic [5:0]        word_below     // samples with d = 1 and e = 0
);

    logic        last_data, last_err;
    logic [5:0]  up_count, down_count, above_count, below_count;
    logic [31:0] earlier_data, earlier_err;
    logic [31:0] vote_up, vote_down, ones_above, ones_below;

    // PAIRS
    // Bit k pairs sample k with the one before it, which for bit 0 is the last sample of the
    // previous word. With d = 1 on both samples the vote reduces to e(k) - e(k-1), because the
    // single +dlev slicer only gives the error sign there.
    assign earlier_data = {data_word[30:0], last_data};
    assign earlier_err  = {err_word[30:0], last_err};
    assign vote_up      = data_word & earlier_data & err_word & ~earlier_err;
    assign vote_down    = data_word & earlier_data & ~err_word & earlier_err;
    assign ones_above   = data_word & err_word;
    assign ones_below   = data_word & ~err_word;

    function automatic logic [5:0] count_ones(input logic [31:0] bits);
        logic [5:0] total;
        total = '0;
        for (int i = 0; i < 32; i++) begin
            total = total + 6'(bits[i]);
        end
        return total;
    endfunction

    assign up_count       = count_ones(vote_up);
    assign down_count     = count_ones(vote_down);
    assign above_count    = count_ones(ones_above);
    assign below_count    = count_ones(ones_below);

    // SUMS
    // The sums are registered so that the loop arithmetic behind them has a whole word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_data     <= 1'b0;
            last_err      <= 1'b0;
            word_votes    <= '0;
            word_nonzero  <= '0;
            word_levels   <= '0;
            word_above    <= '0;
            word_below    <= '0;
        end else begin
            last_data     <= data_word[31];
            last_err      <= err_word[31];
            word_votes    <= $signed({1'b0, up_count}) - $signed({1'b0, down_count});
            word_nonzero  <= up_count + down_count;
            word_levels   <= $signed({1'b0, above_count}) - $signed({1'b0, below_count});
            word_above    <= above_count;
            word_below    <= below_count;
        end
    end

endmodule
