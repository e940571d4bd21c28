// Logic testbench with a behavioural oscillator, divider and lock window.
`timescale 1ps/1ps
module swavelo_logic_tb;

  // SETTINGS
  real    ref_ps = 8000.0;
  real    ref_stop_ns = -1.0;
  real    ref_gap_ns = -1.0;
  real    ref_gap_length_ns = 0.0;
  real    stop_ns = 50000.0;
  real    error_ps = 0.0;
  real    error_change_ns = -1.0;
  real    error_after_ps = 0.0;
  real    error_until_ns = -1.0;
  real    threshold_ps = 420.0;
  real    rst_ns = 20.0;
  real    band_hz [16];
  integer ref_absent = 0;

  // DUT
  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       tap64 = 1'b1;
  logic       lockwin = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       cfg_clk, hold, div_rst, out_en, pd, lock, cal_fail;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] sel;
  logic [7:0] reg_rdata;

  swavelo_logic dut (.*);

  // REFERENCE
  // A gap holds the reference low for ref_gap_length_ns once, and the edges
  // resume after it.
  logic gapped = 1'b0;
  initial begin
    #1;
    if (ref_absent == 0)
      forever begin
        #(ref_ps / 2.0) ref_clk = 1'b1;
        #(ref_ps / 2.0) ref_clk = 1'b0;
        if (ref_stop_ns >= 0.0 && $realtime >= ref_stop_ns * 1000.0)
          break;
        if (!gapped && ref_gap_ns >= 0.0 && $realtime >= ref_gap_ns * 1000.0) begin
          gapped = 1'b1;
          $display("trace %0.3f ref_gap 1", $realtime / 1000.0);
          #(ref_gap_length_ns * 1000.0);
          $display("trace %0.3f ref_gap 0", $realtime / 1000.0);
        end
      end
  end

  // OSCILLATOR AND TAP64
  // tap64 is held high by div_rst or pd and restarts low 32 tank cycles after release.
  initial
    forever begin
      if (div_rst !== 1'b0 || pd !== 1'b0) begin
        tap64 = 1'b1;
        @(div_rst or pd);
      end else begin
        #(32.0e12 / band_hz[band]);
        if (div_rst === 1'b0 && pd === 1'b0)
          tap64 = ~tap64;
      end
    end

  // LOCK WINDOW
  // A steady phase error reads wide when it exceeds the threshold, and
  // error_after_ps replaces it from error_change_ns to error_until_ns. lockwin
  // is the OR of the last two reference cycles and changes after the falling
  // reference edge, as the detector's does.
  logic wide_last = 1'b0;
  logic wide;
  real  error;
  always @(negedge ref_clk) begin
    error = (error_change_ns >= 0.0 && $realtime >= error_change_ns * 1000.0 &&
             (error_until_ns < 0.0 || $realtime < error_until_ns * 1000.0)) ? error_after_ps : error_ps;
    wide = hold === 1'b0 && (error > threshold_ps || -error > threshold_ps);
    #100 lockwin = wide | wide_last;
    wide_last = wide;
  end

  // REGISTER WRITES
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge cfg_clk);
    reg_we = 1'b0;
  endtask

  initial begin
    string  text;
    real    at_ns;
    integer address, data;
    #2;
    for (int i = 0; i < 8; i++)
      if ($value$plusargs($sformatf("w%0d=%%s", i), text)) begin
        void'($sscanf(text, "%f:%d:%d", at_ns, address, data));
        if ($realtime < at_ns * 1000.0)
          #(at_ns * 1000.0 - $realtime);
        write_register(address[2:0], data[7:0]);
        $display("write %0.1f %0d %0d", $realtime / 1000.0, address, data);
      end
  end

  // TRACE OF THE OUTPUTS
  always @(hold)     $display("trace %0.3f hold %0d", $realtime / 1000.0, hold);
  always @(div_rst)  $display("trace %0.3f div_rst %0d", $realtime / 1000.0, div_rst);
  always @(band)     $display("trace %0.3f band %0d", $realtime / 1000.0, band);
  always @(trim)     $display("trace %0.3f trim %0d", $realtime / 1000.0, trim);
  always @(sel)      $display("trace %0.3f sel %0d", $realtime / 1000.0, sel);
  always @(out_en)   $display("trace %0.3f out_en %0d", $realtime / 1000.0, out_en);
  always @(pd)       $display("trace %0.3f pd %0d", $realtime / 1000.0, pd);
  always @(lock)     $display("trace %0.3f lock %0d", $realtime / 1000.0, lock);
  always @(cal_fail) $display("trace %0.3f cal_fail %0d", $realtime / 1000.0, cal_fail);
  always @(lockwin)  $display("trace %0.3f lockwin %0d", $realtime / 1000.0, lockwin);
  always @(posedge ref_clk) if (ref_stop_ns >= 0.0 && $realtime > ref_stop_ns * 1000.0 - ref_ps)
    $display("trace %0.3f ref_last 1", $realtime / 1000.0);

  // LOGIC CLOCK ACTIVITY
  integer cfg_edges = 0;
  integer cfg_edges_min = 1 << 30;
  always @(posedge cfg_clk) cfg_edges++;
  initial begin
    #1_000_000;
    forever begin
      #1_000_000;
      if (cfg_edges < cfg_edges_min)
        cfg_edges_min = cfg_edges;
      cfg_edges = 0;
    end
  end

  // RUN
  initial begin
    real value;
    for (int i = 0; i < 16; i++) begin
      value = 4.0e9 * (1.0 + 0.011 * (i - 8));
      void'($value$plusargs($sformatf("f%0d=%%f", i), value));
      band_hz[i] = value;
    end
    void'($value$plusargs("ref_ps=%f", ref_ps));
    void'($value$plusargs("ref_stop_ns=%f", ref_stop_ns));
    void'($value$plusargs("ref_absent=%d", ref_absent));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("error_ps=%f", error_ps));
    void'($value$plusargs("error_change_ns=%f", error_change_ns));
    void'($value$plusargs("error_after_ps=%f", error_after_ps));
    void'($value$plusargs("error_until_ns=%f", error_until_ns));
    void'($value$plusargs("ref_gap_ns=%f", ref_gap_ns));
    void'($value$plusargs("ref_gap_length_ns=%f", ref_gap_length_ns));
    void'($value$plusargs("threshold_ps=%f", threshold_ps));

    // rst_n starts unknown and falls at time 0, as at power-up.
    rst_n = 1'b0;
    #(rst_ns * 1000.0) rst_n = 1'b1;
    #(stop_ns * 1000.0 - rst_ns * 1000.0);

    // Register read back at the end, while the reference still runs.
    if (ref_absent == 0 && ref_stop_ns < 0.0)
      for (int a = 0; a < 8; a++) begin
        @(negedge cfg_clk) reg_addr = a[2:0];
        @(negedge cfg_clk);
        @(negedge cfg_clk) $display("register %0d %0d", a, reg_rdata);
      end
    $display("cfg_clk_edges_per_us %0d", cfg_edges_min);
    $display("end %0.3f", $realtime / 1000.0);
    $finish;
  end

endmodule
