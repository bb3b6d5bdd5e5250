module trim_ctrl (clk_gated,
    rst_n,
    steer,
    trim_code);
 input clk_gated;
 input rst_n;
 output [1:0] steer;
 input [1:0] trim_code;

 wire \code[0] ;
 wire clknet_0_clk_gated;
 wire net;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk_gated (.A(clk_gated),
    .X(clknet_0_clk_gated));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_clk_gated));
 sky130_fd_sc_hd__conb_1 \reset_sync[0]$_DFF_NN0__1  (.HI(net));
 sky130_fd_sc_hd__dfrtp_2 \code[0]$_DFFE_PN0P_  (.D(trim_code[0]),
    .Q(\code[0] ),
    .RESET_B(rst_n),
    .CLK(clknet_0_clk_gated));
 sky130_fd_sc_hd__dfrtp_2 \steer[0]$_DFF_PN0_  (.D(\code[0] ),
    .Q(steer[0]),
    .RESET_B(net),
    .CLK(clknet_0_clk_gated));
 sky130_fd_sc_hd__dfrtp_2 \steer[1]$_DFF_PN0_  (.D(trim_code[1]),
    .Q(steer[1]),
    .RESET_B(net),
    .CLK(clknet_0_clk_gated));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_8 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_12 ();
 sky130_fd_sc_hd__decap_3 FILLER_1_0 ();
endmodule
