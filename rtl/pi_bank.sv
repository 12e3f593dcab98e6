// Interpolator control bank that walks the code one step a word toward its target.
module pi_bank (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  target,
    output logic [5:0]  code,
    output logic [15:0] unit_lines,
    output logic        sign_i,
    output logic        sign_q
);

    logic [5:0]  distance, code_next;
    logic [1:0]  quadrant;
    logic [3:0]  step;
    logic [4:0]  q_units;
    logic [15:0] units_next;
    logic        sign_i_next, sign_q_next;

    // ONE CODE A STEP
    // The shorter way round is taken, and half a turn goes up.
    assign distance = target - code;

    assign code_next = (distance == 6'd0) ? code
                     : (distance <= 6'd32) ? code + 6'd1
                     : code - 6'd1;

    // DECODE
    assign quadrant = code_next[5:4];
    assign step     = code_next[3:0];

    always_comb begin
        case (quadrant)
            2'd0: begin q_units = {1'b0, step};         sign_i_next = 1'b0; sign_q_next = 1'b0; end
            2'd1: begin q_units = 5'd16 - {1'b0, step}; sign_i_next = 1'b1; sign_q_next = 1'b0; end
            2'd2: begin q_units = {1'b0, step};         sign_i_next = 1'b1; sign_q_next = 1'b1; end
            default: begin q_units = 5'd16 - {1'b0, step}; sign_i_next = 1'b0; sign_q_next = 1'b1; end
        endcase
        for (int j = 0; j < 16; j++) begin
            units_next[j] = (5'(j) < q_units);
        end
    end

    // REGISTER BANK
    // Code and lines change on the same edge so that the lines never disagree with pi_code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            unit_lines <= '0;
            sign_i     <= 1'b0;
            sign_q     <= 1'b0;
        end else begin
            code       <= code_next;
            unit_lines <= units_next;
            sign_i     <= sign_i_next;
            sign_q     <= sign_q_next;
        end
    end

endmodule
