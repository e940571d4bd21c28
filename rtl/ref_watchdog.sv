// Lost reference detector clocked by the oscillator's tap64.
module ref_watchdog (
  input  logic tap64,
  input  logic rst_n,      // synchronised to tap64, from rst_n alone
  input  logic ref_toggle, // reference / 8
  output logic lost
);

  localparam int unsigned LIMIT = 8;

  logic       toggle_sync;
  logic       toggle_last;
  logic [3:0] quiet;

  synchronizer toggle_sync_stage (.clk(tap64), .rst_n(rst_n), .d(ref_toggle), .q(toggle_sync));

  always_ff @(posedge tap64 or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      quiet       <= 4'd0;
      lost        <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        quiet <= 4'd0;
        lost  <= 1'b0;
      end else if (quiet == LIMIT[3:0] - 4'd1) begin
        lost <= 1'b1;
      end else begin
        quiet <= quiet + 4'd1;
      end
    end

endmodule
