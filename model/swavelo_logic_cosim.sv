// Timescale wrapper that gives the logic top to d_cosim with its ports in subcircuit order.
`timescale 1ps/1ps
module swavelo_logic_cosim (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       tap64,
  input  logic       lockwin,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic       cfg_clk,
  output logic       hold,
  output logic       div_rst,
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic [1:0] sel,
  output logic       out_en,
  output logic       pd,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fail
);

  // d_cosim gives no event for an input that already sits at its level at
  // time 0, so a reset held low from the start would never reach the flops.
  // rst_n is therefore passed on only after a 1 ps high, which gives the
  // falling edge that a power-up reset has.
  logic power_up = 1'b1;
  logic reset_n;

  initial #1 power_up = 1'b0;
  assign reset_n = power_up | rst_n;

  swavelo_logic logic_top (
    .ref_clk, .rst_n(reset_n), .tap64, .lockwin, .reg_addr, .reg_wdata, .reg_we, .cfg_clk, .hold,
    .div_rst, .band, .trim, .sel, .out_en, .pd, .reg_rdata, .lock, .cal_fail
  );

endmodule
