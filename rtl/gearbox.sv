// The 8:32 gearbox on clk_2g and the divided word clock.
module gearbox (
    input  logic        clk_2g,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [7:0]  err,
    output logic [31:0] data_word,   // data[0] of the first byte in bit 0
    output logic [31:0] err_word,
    output logic        word_end,    // the next clk_2g rise completes a word
    output logic        clk_word
);

    logic [1:0]  beat;
    logic [23:0] data_part, err_part;
    logic [1:0]  divider;     // drives clocks only

    // BYTE COUNT
    always_ff @(posedge clk_2g or negedge rst_n) begin
        if (!rst_n) begin
            beat       <= '0;
            word_end   <= 1'b0;
            divider    <= '0;
            data_word  <= '0;
        end else begin
            beat       <= beat + 2'd1;
            word_end   <= (beat == 2'd2);
            divider    <= divider + 2'd1;
            if (beat == 2'd3) data_word <= {data, data_part};
        end
    end

    // BYTE CAPTURE
    // The partial words and err_word carry data only and take plain flops. data_word keeps its
    // reset because it also leaves the logic as word.
    always_ff @(posedge clk_2g) begin
        case (beat)
            2'd0: begin data_part[7:0]   <= data; err_part[7:0]   <= err; end
            2'd1: begin data_part[15:8]  <= data; err_part[15:8]  <= err; end
            2'd2: begin data_part[23:16] <= data; err_part[23:16] <= err; end
            default: err_word <= {err, err_part};
        endcase
    end


    // WORD CLOCK
    // clk_word rises two clk_2g cycles after the words change, and everything it clocks reads
    // clk_2g registers that change only on its falling edge. That keeps the transfer free of
    // races in zero-delay simulation and gives it a whole clk_2g cycle either side in silicon.
    // The divider repeats beat in its own flops, because synthesis would otherwise merge the
    // clock with a data net.
`ifdef SYNTHESIS
    // Synthesis places a kit buffer after the divider so that the flow can declare clk_word on a
    // gate output. OpenROAD's clock tree builder crashes on a generated clock at a flop's own pin.
    BUFx4_ASAP7_75t_R u_word_clock (.A(divider[1]), .Y(clk_word));
`else
    assign clk_word = divider[1];
`endif

endmodule
