module pll_logic (
  input  logic        clk_ref4,
  input  logic        pclk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        tap_i,
  input  logic        tap_q,
  input  logic        lock_flag,

  output logic [3:0]  band,
  output logic        vco_en,
  output logic        cp_en,
  output logic        hold,
  output logic        park,
  output logic        cal,
  output logic        div_release,
  output logic        clear,
  output logic        track_hold,
  output logic        lock
);

  logic ref_rst_n, reg_rst_n;

  logic       enable_reg, standby_reg, override_reg;
  logic [3:0] band_value_reg;
  logic       enable, standby, band_override;
  logic [3:0] band_value;

  logic [3:0] state;
  logic       loop_closed, after_wake, cal_fail, lock_lost, lost;
  logic       search_start, search_run, search_done, search_fail, search_busy;
  logic [3:0] search_code;

  // resets
  reset_sync ref_reset (.clk(clk_ref4), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync reg_reset (.clk(pclk), .rst_n(rst_n), .rst_n_sync(reg_rst_n));

  // register clock domain
  pll_regs registers (
    .pclk(pclk), .rst_n(reg_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable_reg), .standby(standby_reg),
    .band_override(override_reg), .band_value(band_value_reg),
    .state(state), .band(band), .lock(lock), .cal_fail(cal_fail), .lock_lost(lock_lost)
  );

  // control into clk_ref4
  // band_value is several bits wide, but the sequencer reads it 80 cycles after enable rises
  sync2 #(.WIDTH(7)) control_synchroniser (
    .clk(clk_ref4), .rst_n(ref_rst_n),
    .d({enable_reg, standby_reg, override_reg, band_value_reg}),
    .q({enable, standby, band_override, band_value})
  );

  // clk_ref4 domain
  pll_seq sequencer (
    .clk(clk_ref4), .rst_n(ref_rst_n),
    .enable(enable), .standby(standby),
    .band_override(band_override), .band_value(band_value),
    .search_start(search_start), .search_run(search_run), .search_done(search_done),
    .search_fail(search_fail), .search_code(search_code),
    .lock(lock), .lost(lost),
    .state(state), .loop_closed(loop_closed), .after_wake(after_wake),
    .cal_fail(cal_fail), .lock_lost(lock_lost),
    .band(band), .vco_en(vco_en), .cp_en(cp_en), .hold(hold), .park(park), .cal(cal),
    .div_release(div_release), .track_hold(track_hold)
  );

  band_search search (
    .clk(clk_ref4), .rst_n(ref_rst_n), .start(search_start), .run(search_run),
    .tap_i(tap_i), .tap_q(tap_q),
    .code(search_code), .busy(search_busy), .done(search_done), .fail(search_fail)
  );

  lock_detect detector (
    .clk(clk_ref4), .rst_n(ref_rst_n),
    .run(loop_closed), .after_wake(after_wake), .lock_flag(lock_flag),
    .clear(clear), .lock(lock), .lost(lost)
  );

endmodule
