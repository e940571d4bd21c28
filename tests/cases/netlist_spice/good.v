/* Gate netlist in the form that Yosys writes */
module top(clk, rst_n, data, q, y, tied);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] data;
  wire [1:0] data;
  output q;
  output [1:0] y;
  wire [1:0] y;
  output tied;
  wire \core.n ;
  wire _1_;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .Y(\core.n ),
    .B(data[0]),
    .A(data[1])
  );
  sky130_fd_sc_hd__dfrtp_1 \core.state_reg (
    .Q(q),
    .RESET_B(rst_n),
    .D(_1_),
    .CLK(clk)
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__conb_1 tie (.LO(tied));
  assign _1_ = \core.n ;
  assign y[1] = q;
  assign y[0] = 1'b0;
endmodule
