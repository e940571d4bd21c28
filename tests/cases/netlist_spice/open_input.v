module top(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .Y(y));
endmodule
