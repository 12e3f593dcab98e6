// Reset test of lane_logic that counts output bits left unknown.
`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF_PERIOD = 250;  // clk_2g

    logic        clk_2g = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  data = 8'h00;
    logic [7:0]  err = 8'h00;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = 5'd0;
    logic [15:0] reg_wdata = 16'd0;

    logic [15:0] reg_rdata;
    logic        cal;
    logic [2:0]  ctle_code;
    logic [5:0]  fe_trim, trim_de, trim_do, trim_ee, trim_eo, dlev;
    logic [15:0] pi_unit;
    logic        pi_sign_i, pi_sign_q;
    logic [5:0]  pi_code;
    logic        clk_word;
    logic [31:0] word;
    logic [2:0]  train_step;
    logic        cal_fail, locked, prbs_ok, mission_mode, train_fail;

    lane_logic dut (.*);

    // OUTPUT BITS
    localparam int OUTPUT_BITS = 16 + 1 + 3 + 6 * 6 + 16 + 2 + 6 + 1 + 32 + 3 + 5;

    logic [OUTPUT_BITS-1:0] outputs, unknown;

    assign outputs = {reg_rdata, cal, ctle_code, fe_trim, trim_de, trim_do, trim_ee, trim_eo, dlev,
                      pi_unit, pi_sign_i, pi_sign_q, pi_code, clk_word, word, train_step,
                      cal_fail, locked, prbs_ok, mission_mode, train_fail};

    int snapshots = 0;
    int seed = 1;  // fixed lane-word pattern

    task automatic check_outputs();
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown[i] = 1'b1;
            end
        end
        snapshots++;
    endtask

    // Every register address is read so that each source of reg_rdata is seen.
    task automatic check_all_addresses();
        for (int a = 0; a < 32; a++) begin
            reg_addr = 5'(a);
            #1;
            check_outputs();
        end
        reg_addr = 5'd0;
    endtask

    always #(HALF_PERIOD) clk_2g = !clk_2g;

    initial begin
        int unknown_count;
        unknown = '0;

        // Asynchronous assertion, before any clock edge has reached the flops
        #100 rst_n = 1'b0;
        #10;
        check_all_addresses();

        // Clock running in reset, with changing lane words
        repeat (20) begin
            @(negedge clk_2g);
            data = 8'($random(seed));
            err  = 8'($random(seed));
            check_outputs();
        end

        // Synchronous release
        @(negedge clk_2g) rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk_2g);
            data = 8'($random(seed));
            err  = 8'($random(seed));
            check_outputs();
        end
        check_all_addresses();

        unknown_count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (unknown[i]) unknown_count++;
        end
        $display("snapshots = %0d", snapshots);
        $display("unknown_outputs = %0d", unknown_count);
        $display("outputs_checked = %0d", OUTPUT_BITS);
        $finish;
    end

endmodule
