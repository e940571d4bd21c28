// Logic clock and watchdog toggle divided from the reference.
module ref_divider (
  input  logic ref_clk,
  input  logic rst_n,   // synchronised to ref_clk
  output logic cfg_clk, // reference / 2
  output logic ref_toggle // reference / 8
);

  logic [1:0] phase;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cfg_clk    <= 1'b0;
      phase      <= 2'd0;
      ref_toggle <= 1'b0;
    end else begin
      cfg_clk <= ~cfg_clk;
      phase   <= phase + 2'd1;
      if (phase == 2'd3)
        ref_toggle <= ~ref_toggle;
    end

endmodule
