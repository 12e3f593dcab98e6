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
