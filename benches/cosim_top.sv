`timescale 1ps / 1ps
// Testbench wrapper that joins the transistor lane's outputs to the logic's own word path, detector and checker.
module cosim_top (
    input  logic       clk_2g,
    input  logic       rst_n,
    input  logic       check,      // starts the PRBS check and the vote record, asynchronous
    input  logic [7:0] data,
    input  logic [7:0] err,
    output logic       clk_word
);

    logic        rst_sync_n, rst_word_n;
    logic [31:0] data_word, err_word, data_q, err_q;
    logic        word_end;
    logic        check_q;

    logic signed [6:0] word_votes, word_levels;
    logic [5:0]        word_nonzero, word_above, word_below;
    logic              word_error;
    logic [10:0]       clean_words;
    logic [15:0]       error_count;

    // Figures of the word the checker counted on the last clk_word rise
    logic              counted;
    logic [31:0]       counted_word, counted_err, err_previous;
    logic signed [6:0] counted_votes;
    logic [5:0]        counted_nonzero;

    // WORD PATH
    // Connected as in lane_logic, from the reset synchronisers to the clk_word input registers.
    // check comes from a bench source that rises between clock edges, so one register takes it.
    reset_sync u_reset (
        .clk        (clk_2g),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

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

    reset_sync u_word_reset (
        .clk        (clk_word),
        .rst_n      (rst_sync_n),
        .rst_sync_n (rst_word_n)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            data_q     <= '0;
            err_q      <= '0;
            check_q    <= 1'b0;
        end else begin
            data_q     <= data_word;
            err_q      <= err_word;
            check_q    <= check;
        end
    end

    mm_detector u_detector (
        .clk           (clk_word),
        .rst_n         (rst_word_n),
        .data_word     (data_q),
        .err_word      (err_q),
        .word_votes    (word_votes),
        .word_nonzero  (word_nonzero),
        .word_levels   (word_levels),
        .word_above    (word_above),
        .word_below    (word_below)
    );

    prbs_check u_prbs (
        .clk         (clk_word),
        .rst_n       (rst_word_n),
        .enable      (check_q),
        .clear       (1'b0),
        .word        (data_q),
        .prbs31      (1'b0),
        .word_error  (word_error),
        .clean_words (clean_words),
        .error_count (error_count)
    );

    // WORD RECORD
    // The checker counts the flags of a word one rise after the detector registers its votes,
    // so both belong to the word the checker held as its previous one.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            counted         <= 1'b0;
            counted_word    <= '0;
            counted_err     <= '0;
            err_previous    <= '0;
            counted_votes   <= '0;
            counted_nonzero <= '0;
        end else begin
            counted         <= u_prbs.checked_q;
            counted_word    <= u_prbs.previous;
            counted_err     <= err_previous;
            err_previous    <= err_q;
            counted_votes   <= word_votes;
            counted_nonzero <= word_nonzero;
        end
    end

    integer record;

    initial record = $fopen("cosim_words.txt", "w");

    // Written half a word after the rise, when the count of that rise has settled.
    always @(negedge clk_word) begin
        if (rst_word_n) begin
            $fwrite(record, "word %0t %0d %08h %08h %0d %0d %0d\n", $time, counted, counted_word, counted_err,
                    counted_votes, counted_nonzero, error_count);
            $fflush(record);
        end
    end

endmodule
