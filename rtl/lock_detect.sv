// Lock and loss-of-lock detector on the detector's lockwin flag.
module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic lockwin, // wide error in either of the last two reference cycles
  output logic lock,
  output logic loss     // one cycle when lock falls
);

  localparam int unsigned LOCK_CYCLES = 32; // 64 reference cycles
  localparam int unsigned LOSS_CYCLES = 2;  // 4 reference cycles

  logic       wide;
  logic [4:0] quiet;
  logic [1:0] noisy;

  // lockwin changes just after the falling reference edge, half a logic
  // cycle before this edge, so it is sampled without a synchroniser.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wide <= 1'b1;
    else
      wide <= lockwin;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock  <= 1'b0;
      loss  <= 1'b0;
      quiet <= 5'd0;
      noisy <= 2'd0;
    end else begin
      loss <= 1'b0;
      if (!enable) begin
        lock  <= 1'b0;
        quiet <= 5'd0;
        noisy <= 2'd0;
      end else if (!lock) begin
        noisy <= 2'd0;
        if (wide)
          quiet <= 5'd0;
        else if (quiet == 5'(LOCK_CYCLES - 1))
          lock <= 1'b1;
        else
          quiet <= quiet + 5'd1;
      end else begin
        quiet <= 5'd0;
        if (!wide)
          noisy <= 2'd0;
        else if (noisy == 2'(LOSS_CYCLES - 1)) begin
          lock <= 1'b0;
          loss <= 1'b1;
          noisy <= 2'd0;
        end else
          noisy <= noisy + 2'd1;
      end
    end

endmodule
