// Swavelo logic top: reference divider, calibration, lock detection and registers.
module swavelo_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       tap64,
  input  logic       lockwin,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic       cfg_clk,
  output logic       hold,
  output logic       div_rst,
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic [1:0] sel,
  output logic       out_en,
  output logic       pd,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fail
);

  localparam logic [1:0] MODE_BAND_OVERRIDE = 2'd2;

  logic               ref_rst_n, logic_rst_n, tap_rst_n;
  logic               ref_toggle;
  logic               lost_tap, lost;
  logic               window, active_tap, active;
  logic [9:0]         count;
  logic [1:0]         mode;
  logic               recal_on_loss, restart;
  logic [3:0]         band_override;
  logic [2:0]         trim_override;
  logic               trim_override_en;
  logic               search_start, search_done, search_fail;
  logic signed [10:0] search_error;
  logic [9:0]         last_count;
  logic               trim_load, lock_enable, loss;
  logic               lock_logic, cal_done, cal_fail_logic;

  // RESETS
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync logic_reset (.clk(cfg_clk), .rst_n(rst_n), .rst_n_sync(logic_rst_n));
  reset_sync tap_reset (.clk(tap64), .rst_n(rst_n), .rst_n_sync(tap_rst_n));

  // REFERENCE DOMAIN
  ref_divider divider (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .cfg_clk(cfg_clk), .ref_toggle(ref_toggle)
  );

  // TAP64 DOMAIN
  ref_watchdog watchdog (
    .tap64(tap64), .rst_n(tap_rst_n), .ref_toggle(ref_toggle), .lost(lost_tap)
  );

  tap_counter counter (
    .tap64(tap64), .rst_n(tap_rst_n), .window(window), .active(active_tap), .count(count)
  );

  // CROSSINGS INTO THE LOGIC DOMAIN
  synchronizer active_sync (.clk(cfg_clk), .rst_n(logic_rst_n), .d(active_tap), .q(active));
  synchronizer lost_sync (.clk(cfg_clk), .rst_n(logic_rst_n), .d(lost_tap), .q(lost));

  // LOGIC DOMAIN
  regs registers (
    .clk(cfg_clk), .rst_n(logic_rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .lock(lock_logic), .lost(lost), .cal_done(cal_done), .cal_fail(cal_fail_logic),
    .band_found(band), .count(last_count),
    .mode(mode), .pd(pd), .recal_on_loss(recal_on_loss), .start(restart),
    .band_override(band_override), .trim_override(trim_override),
    .trim_override_en(trim_override_en), .sel(sel), .out_en(out_en)
  );

  sequencer control (
    .clk(cfg_clk), .rst_n(logic_rst_n), .pd(pd), .restart(restart),
    .recal_on_loss(recal_on_loss), .lock(lock_logic), .loss(loss), .lost(lost),
    .search_done(search_done), .search_fail(search_fail), .search_start(search_start),
    .trim_load(trim_load), .hold(hold), .div_rst(div_rst), .lock_enable(lock_enable),
    .cal_done(cal_done), .cal_fail(cal_fail_logic)
  );

  band_search search (
    .clk(cfg_clk), .rst_n(logic_rst_n), .start(search_start),
    .override_en(mode == MODE_BAND_OVERRIDE), .override_band(band_override),
    .active(active), .count_in(count), .window(window), .band(band),
    .done(search_done), .fail(search_fail), .error(search_error), .last_count(last_count)
  );

  trim pump_trim (
    .clk(cfg_clk), .rst_n(logic_rst_n), .load(trim_load), .band(band), .error(search_error),
    .override_en(trim_override_en), .override_code(trim_override), .code(trim)
  );

  lock_detect detector (
    .clk(cfg_clk), .rst_n(logic_rst_n), .enable(lock_enable), .lockwin(lockwin),
    .lock(lock_logic), .loss(loss)
  );

  // STATUS PINS
  // The logic clock stops with the reference, so the watchdog's flag from the
  // tap64 domain gates the pins directly.
  assign lock     = lock_logic & ~lost_tap;
  assign cal_fail = cal_fail_logic | (lost_tap & ~cal_done);

endmodule
