module top (clk,
    data,
    y);
 input clk;
 input [1:0] data;
 output y;

 wire \core.state[0] ;
 wire net1;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__nand2_1 _1_ (.A(data[1]),
    .B(data[0]),
    .Y(net1));
 sky130_fd_sc_hd__dfrtp_1 \core.state_reg[0]$_DFF_PN0_  (.CLK(clk),
    .D(net1),
    .RESET_B(1'b1),
    .Q(\core.state[0] ));
 assign y = \core.state[0] ;
endmodule
