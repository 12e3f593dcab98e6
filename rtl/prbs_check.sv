// Self-synchronising PRBS7 and PRBS31 checker on the 32-bit word.
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,          // clears the counts and the history
    input  logic [31:0] word,
    input  logic        prbs31,         // 0 checks x^7+x^6+1, 1 checks x^31+x^28+1
    output logic        word_error,     // the last checked word held an error
    output logic [10:0] clean_words,    // error-free words in a row, held at 1024
    output logic [15:0] error_count     // bit errors, saturating
);

    logic [31:0] previous;
    logic        primed;
    logic [63:0] stream;
    logic [31:0] flags, flags_q;
    logic        zero_word, zero_q, checked_q;
    logic [5:0]  flag_count;
    logic        bad_word;
    logic [16:0] count_sum;

    // PREDICTION
    // Each bit is checked against the bits 7 and 6 (or 31 and 28) before it, so the check needs no
    // seed and one wrong bit raises three flags. An all-zero word satisfies both recurrences and is
    // counted as bad, because a dead input would otherwise pass.
    assign stream = {word, previous};

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            if (prbs31) begin
                flags[i] = stream[32 + i] ^ stream[1 + i] ^ stream[4 + i];
            end else begin
                flags[i] = stream[32 + i] ^ stream[25 + i] ^ stream[26 + i];
            end
        end
    end

    assign zero_word = (word == 32'd0);

    // COUNTS
    // The flags are registered and counted a word later, to keep the count off the prediction path.
    always_comb begin
        flag_count = '0;
        for (int i = 0; i < 32; i++) begin
            flag_count = flag_count + 6'(flags_q[i]);
        end
    end

    assign bad_word  = (flags_q != 32'd0) || zero_q;
    assign count_sum = {1'b0, error_count} + 17'(flag_count) + 17'(zero_q);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous    <= '0;
            primed      <= 1'b0;
            flags_q     <= '0;
            zero_q      <= 1'b0;
            checked_q   <= 1'b0;
            word_error  <= 1'b0;
            clean_words <= '0;
            error_count <= '0;
        end else if (clear || !enable) begin
            primed      <= 1'b0;
            checked_q   <= 1'b0;
            word_error  <= 1'b0;
            clean_words <= '0;
            if (clear) begin
                error_count <= '0;
            end
        end else begin
            previous  <= word;
            primed    <= 1'b1;
            flags_q   <= flags;
            zero_q    <= zero_word;
            checked_q <= primed;
            if (checked_q) begin
                word_error  <= bad_word;
                error_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
                if (bad_word) begin
                    clean_words <= '0;
                end else if (clean_words != 11'd1024) begin
                    clean_words <= clean_words + 11'd1;
                end
            end
        end
    end

endmodule
