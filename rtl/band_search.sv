// Binary search of the oscillator band by counting tap64 over a reference window.
module band_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              override_en,
  input  logic [3:0]        override_band,
  input  logic              active,   // counter gate as seen in the tap64 domain, synchronised
  input  logic [9:0]        count_in, // steady while active is low
  output logic              window,
  output logic [3:0]        band,
  output logic              done,
  output logic              fail,
  output logic signed [10:0] error,   // count error of the chosen band, 1,024-cycle scale
  output logic [9:0]        last_count
);

  localparam int unsigned SETTLE_CYCLES = 16;  // 32 reference cycles
  localparam int unsigned LONG_CYCLES   = 512; // 1,024 reference cycles
  localparam int unsigned SHORT_CYCLES  = 256; // 512 reference cycles, band 0 only
  localparam logic signed [11:0] TARGET = 12'sd512;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, CLOSE, STORE, RESOLVE, FINISH} state_t;
  typedef enum logic [1:0] {TRIAL, ZERO, OVERRIDE} phase_t;

  state_t     state;
  phase_t     phase;
  logic [9:0] timer;
  logic [1:0] bit_index;
  logic       seen;
  logic [9:0] measured;
  logic [9:0] trial_count [4];
  logic [3:0] trial_code [4];
  logic [9:0] zero_count;

  function automatic logic signed [11:0] magnitude(input logic signed [11:0] value);
    magnitude = value < 0 ? -value : value;
  endfunction

  // NEXT TRIAL CODE
  logic [3:0] next_band;
  always_comb begin
    next_band = band;
    if (measured >= 10'd512)
      next_band[bit_index] = 1'b0;
    if (bit_index != 2'd0)
      next_band[bit_index - 2'd1] = 1'b1;
  end

  // COUNTS OF THE BRACKETING BANDS
  // A band's count is looked up by its code among the four kept trials.
  // At either end of the bank the step is taken from two other kept bands,
  // so a count that reads high does not also shrink the step it is judged by.
  logic [3:0]         step_upper, step_lower;
  logic signed [11:0] count_low, count_high, count_step_upper, count_step_lower;
  always_comb begin
    step_upper = band == 4'd0 ? 4'd2 : 4'd14;
    step_lower = band == 4'd0 ? 4'd1 : 4'd12;
    count_low        = TARGET;
    count_high       = TARGET;
    count_step_upper = TARGET;
    count_step_lower = TARGET;
    for (int i = 0; i < 4; i++) begin
      if (trial_code[i] == band)
        count_low = signed'({2'b00, trial_count[i]});
      if (trial_code[i] == band + 4'd1)
        count_high = signed'({2'b00, trial_count[i]});
      if (trial_code[i] == step_upper)
        count_step_upper = signed'({2'b00, trial_count[i]});
      if (trial_code[i] == step_lower)
        count_step_lower = signed'({2'b00, trial_count[i]});
    end
    if (band == 4'd0)
      count_low = signed'({1'b0, zero_count, 1'b0});
  end

  // CHOICE BETWEEN THE BRACKETING BANDS
  // cal_fail is raised when band 0 reads fast, or band 15 slow, by more than
  // one band step, which is about the varactor's reach.
  logic signed [11:0] error_low, error_high, step, chosen_error;
  logic [3:0]         choice;
  logic               choice_fail;
  always_comb begin
    error_low    = count_low - TARGET;
    error_high   = count_high - TARGET;
    step         = count_step_upper - count_step_lower;
    choice       = magnitude(error_low) <= magnitude(error_high) ? band : band + 4'd1;
    chosen_error = magnitude(error_low) <= magnitude(error_high) ? error_low : error_high;
    choice_fail  = 1'b0;
    if (band == 4'd0) begin
      choice_fail = error_low > 0 && error_low > step;
    end else if (band == 4'd15) begin
      step         = step >>> 1;
      choice       = 4'd15;
      chosen_error = error_low;
      choice_fail  = error_low < 0 && -error_low > step;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      phase      <= TRIAL;
      timer      <= 10'd0;
      bit_index  <= 2'd3;
      seen       <= 1'b0;
      measured   <= 10'd0;
      window     <= 1'b0;
      band       <= 4'd8;
      done       <= 1'b0;
      fail       <= 1'b0;
      error      <= 11'sd0;
      last_count <= 10'd0;
      zero_count <= 10'd0;
      for (int i = 0; i < 4; i++) begin
        trial_count[i] <= 10'd0;
        trial_code[i]  <= 4'd0;
      end
    end else if (start) begin
      state     <= SETTLE;
      if (override_en)
        phase <= OVERRIDE;
      else
        phase <= TRIAL;
      band      <= override_en ? override_band : 4'd8;
      bit_index <= 2'd3;
      timer     <= 10'd0;
      window    <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      for (int i = 0; i < 4; i++)
        trial_code[i] <= 4'd0;
    end else begin
      case (state)
        IDLE: ;

        // OSCILLATOR SETTLING AFTER A BAND CHANGE
        SETTLE:
          if (timer == 10'(SETTLE_CYCLES - 1)) begin
            timer  <= 10'd0;
            seen   <= 1'b0;
            window <= 1'b1;
            state  <= COUNT;
          end else begin
            timer <= timer + 10'd1;
          end

        // WINDOW OPEN
        COUNT: begin
          if (active)
            seen <= 1'b1;
          if (timer == 10'(phase == ZERO ? SHORT_CYCLES - 1 : LONG_CYCLES - 1)) begin
            window <= 1'b0;
            state  <= CLOSE;
          end else begin
            timer <= timer + 10'd1;
          end
        end

        // COUNT HANDOVER
        // A tap64 that never ran leaves seen low, and that count reads as zero.
        CLOSE:
          if (!active) begin
            measured <= seen ? count_in : 10'd0;
            state    <= STORE;
          end

        STORE: begin
          last_count <= measured;
          timer      <= 10'd0;
          case (phase)
            TRIAL: begin
              trial_count[bit_index] <= measured;
              trial_code[bit_index]  <= band;
              band                   <= next_band;
              if (bit_index == 2'd0) begin
                state <= RESOLVE;
              end else begin
                bit_index <= bit_index - 2'd1;
                state     <= SETTLE;
              end
            end
            ZERO: begin
              zero_count <= measured;
              state      <= RESOLVE;
            end
            default: begin
              error <= 11'(signed'({2'b00, measured}) - TARGET);
              state <= FINISH;
            end
          endcase
        end

        // BAND 0 IS RECOUNTED BEFORE THE CHOICE
        RESOLVE:
          if (phase == TRIAL && band == 4'd0) begin
            phase <= ZERO;
            state <= SETTLE;
          end else begin
            band  <= choice;
            fail  <= choice_fail;
            error <= 11'(chosen_error);
            state <= FINISH;
          end

        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
