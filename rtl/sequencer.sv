// Start-up, calibration and release sequence of the loop.
module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic restart,       // CTRL.start written
  input  logic recal_on_loss,
  input  logic lock,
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
  localparam int unsigned REGAIN_CYCLES  = 256; // 512 reference cycles

  typedef enum logic [2:0] {OFF, BIAS, SEARCH, CHOICE, RELEASE, RUN, REGAIN, FAILED} state_t;

  state_t     state;
  logic [7:0] timer;
  logic       hold_request;
  logic       lost_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= 8'd0;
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
        timer        <= 8'd0;
        hold_request <= 1'b1;
        div_rst      <= 1'b0;
        lock_enable  <= 1'b0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
      end else if ((lost && !lost_last) || (state == REGAIN && !lock && timer == 8'(REGAIN_CYCLES - 1))) begin
        // A lost reference searches again at once. After a loss of lock the
        // loop first gets REGAIN_CYCLES to pull back in by itself, which it
        // does from a phase hit in about 1 us.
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
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              search_start <= 1'b1;
              state        <= SEARCH;
            end else begin
              timer <= timer + 8'd1;
            end

          // BAND SEARCH IN HOLD
          SEARCH:
            if (search_done && !search_start) begin
              cal_done <= 1'b1;
              timer    <= 8'd0;
              if (search_fail) begin
                cal_fail <= 1'b1;
                state    <= FAILED;
              end else begin
                trim_load <= 1'b1;
                state     <= CHOICE;
              end
            end

          CHOICE:
            if (timer == 8'(CHOICE_CYCLES - 1)) begin
              timer   <= 8'd0;
              div_rst <= 1'b1;
              state   <= RELEASE;
            end else begin
              timer <= timer + 8'd1;
            end

          // RELEASE
          // div_rst and the hold request fall on the same edge. hold itself
          // leaves a falling-edge flop below, so it follows div_rst by one
          // reference period.
          RELEASE:
            if (timer == 8'(RELEASE_CYCLES - 1)) begin
              div_rst      <= 1'b0;
              hold_request <= 1'b0;
              lock_enable  <= 1'b1;
              state        <= RUN;
            end else begin
              timer <= timer + 8'd1;
            end

          // LOCK WATCH
          // The count starts at 1, because lock fell on the cycle before loss
          // is seen here, so the search starts 512 reference cycles after it.
          RUN:
            if (loss && recal_on_loss) begin
              timer <= 8'd1;
              state <= REGAIN;
            end

          // LOOP LEFT CLOSED FOR LOCK TO RETURN
          REGAIN:
            if (lock || !recal_on_loss)
              state <= RUN;
            else
              timer <= timer + 8'd1;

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
