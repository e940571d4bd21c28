module top(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 _2_ (.A(n1), .Y(y));
endmodule
