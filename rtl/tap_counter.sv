// Oscillator count in the tap64 domain, gated by the search window.
module tap_counter (
  input  logic       tap64,
  input  logic       rst_n,  // synchronised to tap64
  input  logic       window, // from the logic clock domain
  output logic       active, // window as seen here, returned to the logic domain
  output logic [9:0] count
);

  logic gate;

  synchronizer window_sync (.clk(tap64), .rst_n(rst_n), .d(window), .q(gate));

  // Count while the gate is open and keep the count once it closes. The
  // logic reads the count only after active has fallen, so every bit is
  // steady when it crosses.
  always_ff @(posedge tap64 or negedge rst_n)
    if (!rst_n) begin
      active <= 1'b0;
      count  <= 10'd0;
    end else begin
      active <= gate;
      if (gate && !active)
        count <= 10'd1;
      else if (gate && count != 10'h3ff)
        count <= count + 10'd1;
    end

endmodule
