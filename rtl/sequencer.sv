// Start-up, calibration and release sequence of the loop.
module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic restart,       // CTRL.start written
  input  logic recal_on_loss,
  input  logic loss,          // lock detector saw lock fall
  input  logic lost,          // reference lost, synchronised
  input  logic search_done,
  input  logic search_fail,
  output logic search_start,
  output logic trim_load,
  output logic hold,
  output logic div_rst,
  output logic lock_enable,
  output logic cal_done,
  output logic cal_fail
);

  localparam int unsigned BIAS_CYCLES    = 64; // 128 reference cycles
  localparam int unsigned CHOICE_CYCLES  = 4;  // chosen band and trim settle
  localparam int unsigned RELEASE_CYCLES = 2;  // divider reset pulse

  typedef enum logic [2:0] {OFF, BIAS, SEARCH, CHOICE, RELEASE, RUN, FAILED} state_t;

  state_t     state;
  logic [6:0] timer;
  logic       hold_request;
  logic       lost_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= 7'd0;
      search_start <= 1'b0;
      trim_load    <= 1'b0;
      hold_request <= 1'b1;
      div_rst      <= 1'b0;
      lock_enable  <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      lost_last    <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_load    <= 1'b0;
      lost_last    <= lost;

      if (pd) begin
        // The divide chain is held in reset, because its dynamic nodes
        // drift to mid-supply and draw current once the oscillator stops.
        state        <= OFF;
        hold_request <= 1'b1;
        div_rst      <= 1'b1;
        lock_enable  <= 1'b0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
      end else if (state == OFF || restart) begin
        state        <= BIAS;
        timer        <= 7'd0;
        hold_request <= 1'b1;
        div_rst      <= 1'b0;
        lock_enable  <= 1'b0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
      end else if ((lost && !lost_last) || (loss && recal_on_loss)) begin
        // A lost reference or a loss of lock with recal_on_loss set opens
        // the loop and searches again.
        state        <= SEARCH;
        search_start <= 1'b1;
        hold_request <= 1'b1;
        div_rst      <= 1'b0;
        lock_enable  <= 1'b0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
      end else begin
        case (state)
          // BIAS SETTLE
          BIAS:
            if (timer == 7'(BIAS_CYCLES - 1)) begin
              search_start <= 1'b1;
              state        <= SEARCH;
            end else begin
              timer <= timer + 7'd1;
            end

          // BAND SEARCH IN HOLD
          SEARCH:
            if (search_done && !search_start) begin
              cal_done <= 1'b1;
              timer    <= 7'd0;
              if (search_fail) begin
                cal_fail <= 1'b1;
                state    <= FAILED;
              end else begin
                trim_load <= 1'b1;
                state     <= CHOICE;
              end
            end

          CHOICE:
            if (timer == 7'(CHOICE_CYCLES - 1)) begin
              timer   <= 7'd0;
              div_rst <= 1'b1;
              state   <= RELEASE;
            end else begin
              timer <= timer + 7'd1;
            end

          // RELEASE
          // div_rst and the hold request fall on the same edge. hold itself
          // leaves a falling-edge flop below, so it follows div_rst by one
          // reference period.
          RELEASE:
            if (timer == 7'(RELEASE_CYCLES - 1)) begin
              div_rst      <= 1'b0;
              hold_request <= 1'b0;
              lock_enable  <= 1'b1;
              state        <= RUN;
            end else begin
              timer <= timer + 7'd1;
            end

          RUN: ;

          FAILED: ;

          default: state <= OFF;
        endcase
      end
    end

  // HOLD ON THE FALLING EDGE
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      hold <= 1'b1;
    else
      hold <= hold_request;

endmodule
