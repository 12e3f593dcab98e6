module lane_logic (clk_2g,
    rst_n,
    word);
 input clk_2g;
 input rst_n;
 output [1:0] word;

 wire _000_;
 wire _001_;

 DFFASRHQNx1_ASAP7_75t_R \u_gearbox.data_word[0]$_DFFE_PN0P_  (.CLK(clk_2g),
    .D(_000_),
    .QN(word[0]),
    .RESETN(rst_n),
    .SETN(_001_));
 DFFASRHQNx1_ASAP7_75t_R \u_gearbox.data_word[1]$_DFFE_PN0P_  (.CLK(clk_2g),
    .D(_000_),
    .QN(word[1]),
    .RESETN(rst_n),
    .SETN(_001_));
 DFFHQNx1_ASAP7_75t_R \u_gearbox.err_word[0]$_DFFE_PN_  (.CLK(clk_2g),
    .D(_000_),
    .QN(_002_));
 DFFHQx4_ASAP7_75t_R \u_gearbox.err_word[1]$_DFFE_PN_  (.CLK(clk_2g),
    .D(_000_),
    .Q(_003_));
 DFFHQNx1_ASAP7_75t_R \u_gearbox.err_word[2]$_DFFE_PN_  (.CLK(clk_2g),
    .D(_000_),
    .QN(_004_));
 TIEHIx1_ASAP7_75t_R tie_1 (.H(_001_));
 INVx1_ASAP7_75t_R _100_ (.A(word[0]),
    .Y(_000_));
 BUFx2_ASAP7_75t_R input1 (.A(rst_n),
    .Y(_005_));
endmodule
