// Reset test: every output must be known after reset, with and without a reference.
`timescale 1ps/1ps
module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       tap64 = 1'b0;
  logic       lockwin = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       ref_running = 1'b1;
  logic       tap_running = 1'b1;

  logic       cfg_clk, hold, div_rst, out_en, pd, lock, cal_fail;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] sel;
  logic [7:0] reg_rdata;

  swavelo_logic dut (.*);

  always #4000 if (ref_running) ref_clk = ~ref_clk;
  always #8100 if (tap_running) tap64 = ~tap64;

  // UNKNOWN OUTPUT BITS
  logic [23:0] outputs;
  logic [23:0] unknown = '0;
  assign outputs = {cfg_clk, hold, div_rst, band, trim, sel, out_en, pd, reg_rdata, lock, cal_fail};

  task automatic check(input string label);
    for (int i = 0; i < 24; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
    $display("check %s outputs=%b", label, outputs);
  endtask

  task automatic run(input string label, input logic with_reference, input logic with_tap);
    ref_running = with_reference;
    tap_running = with_tap;
    rst_n = 1'b0;
    #200_000;
    check({label, "_in_reset"});
    rst_n = 1'b1;
    #50_000;
    check({label, "_after_50ns"});
    #2_000_000;
    check({label, "_after_2us"});
  endtask

  // rst_n starts unknown and is driven low at time 0, as at power-up. The
  // reference is held low first, so only the asynchronous reset can clear
  // the flops.
  initial begin
    run("no_reference", 1'b0, 1'b1);
    run("no_reference_no_tap", 1'b0, 1'b0);
    ref_clk = 1'b0;
    run("reference", 1'b1, 1'b1);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
