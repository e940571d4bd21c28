// Register block and output tap control on the cfg_clk port.
module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // STATUS SOURCES
  input  logic       lock,
  input  logic       lost,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic [3:0] band_found,
  input  logic [9:0] count,

  // CONTROLS
  output logic [1:0] mode,
  output logic       pd,
  output logic       recal_on_loss,
  output logic       start,       // one cycle on a CTRL write with start set
  output logic [3:0] band_override,
  output logic [2:0] trim_override,
  output logic       trim_override_en,
  output logic [1:0] sel,
  output logic       out_en
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] TAP      = 3'd1;
  localparam logic [2:0] BAND_OVR = 3'd2;
  localparam logic [2:0] TRIM_OVR = 3'd3;
  localparam logic [2:0] STATUS   = 3'd4;
  localparam logic [2:0] BAND     = 3'd5;
  localparam logic [2:0] COUNT_LO = 3'd6;
  localparam logic [2:0] COUNT_HI = 3'd7;

  localparam logic [1:0] MODE_BYPASS = 2'd1;
  localparam logic [1:0] SEL_REF     = 2'd3;
  localparam int unsigned GATE_CYCLES = 2; // 4 reference cycles, 4 cycles of the slowest tap

  logic [1:0] out_sel;
  logic       lost_seen;

  // WRITE PORT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode             <= 2'd0;
      pd               <= 1'b0;
      recal_on_loss    <= 1'b0;
      start            <= 1'b0;
      out_sel          <= 2'd0;
      band_override    <= 4'd8;
      trim_override    <= 3'd4;
      trim_override_en <= 1'b0;
    end else begin
      start <= 1'b0;
      if (reg_we)
        case (reg_addr)
          CTRL: begin
            mode          <= reg_wdata[1:0];
            pd            <= reg_wdata[2];
            recal_on_loss <= reg_wdata[3];
            start         <= reg_wdata[4];
          end
          TAP:      out_sel <= reg_wdata[1:0];
          BAND_OVR: band_override <= reg_wdata[3:0];
          TRIM_OVR: begin
            trim_override    <= reg_wdata[2:0];
            trim_override_en <= reg_wdata[3];
          end
          default: ;
        endcase
    end

  // STICKY LOST FLAG
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lost_seen <= 1'b0;
    else if (start)
      lost_seen <= lost;
    else if (lost)
      lost_seen <= 1'b1;

  // READ PORT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 8'd0;
    else
      case (reg_addr)
        CTRL:     reg_rdata <= {4'd0, recal_on_loss, pd, mode};
        TAP:      reg_rdata <= {6'd0, out_sel};
        BAND_OVR: reg_rdata <= {4'd0, band_override};
        TRIM_OVR: reg_rdata <= {4'd0, trim_override_en, trim_override};
        STATUS:   reg_rdata <= {4'd0, cal_fail, cal_done, lost_seen, lock};
        BAND:     reg_rdata <= {4'd0, band_found};
        COUNT_LO: reg_rdata <= count[7:0];
        COUNT_HI: reg_rdata <= {6'd0, count[9:8]};
        default:  reg_rdata <= 8'd0;
      endcase

  // TAP CHANGE
  // The mux has no synchroniser of its own, so out_en falls a cycle before
  // sel moves and rises only after the new tap has run for 4 reference cycles.
  logic [1:0] sel_request;
  logic [1:0] gate;
  logic       changing;

  assign sel_request = mode == MODE_BYPASS ? SEL_REF : out_sel;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel      <= 2'd0;
      out_en   <= 1'b0;
      gate     <= 2'd0;
      changing <= 1'b0;
    end else if (sel_request != sel && !changing) begin
      out_en   <= 1'b0;
      changing <= 1'b1;
    end else if (changing) begin
      sel      <= sel_request;
      gate     <= 2'd0;
      changing <= 1'b0;
    end else if (!out_en) begin
      if (gate == 2'(GATE_CYCLES - 1))
        out_en <= 1'b1;
      else
        gate <= gate + 2'd1;
    end

endmodule
