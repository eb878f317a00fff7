`timescale 1ns/1ps

// The logic's wake as the chip runs it: a cold start on the band override, standby, and a wake
// write. Every edge of the analog controls and of
// lock after the wake write is printed as "edge NAME VALUE T", T in ns from the last clk_ref4
// rising edge before the control register changes, with the lock flag held clean throughout. model/relock.py's
// sequence is compared with these edges (tests/test_wake_sequence.py).

module wake_tb;

  logic        clk_ref4 = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = 4'd0;
  logic [31:0] pwdata = 32'd0;
  logic        tap_i = 1'b0;
  logic        tap_q = 1'b0;
  logic        lock_flag = 1'b0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band;
  logic        vco_en, cp_en, hold, park, cal, div_release, clear, track_hold, lock;

  pll_logic dut (.*);

  // clk_ref4 at 39.0625 MHz, the APB clock at 40 MHz
  always #12.8 clk_ref4 = !clk_ref4;
  always #12.5 pclk = !pclk;

  localparam logic [31:0] ENABLE   = 32'h1;
  localparam logic [31:0] STANDBY  = 32'h2;
  localparam logic [31:0] WAKE     = 32'h4;
  localparam logic [31:0] OVERRIDE = 32'h8 | (32'd8 << 4);

  realtime origin = -1.0;
  bit      woken = 1'b0;
  realtime last_rise = 0.0;

  always @(posedge clk_ref4) last_rise = $realtime;

  task automatic write(input logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= 4'h0;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic show(input string name, input logic value);
    if (woken)
      $display("edge %s %0d %.3f", name, value, $realtime - origin);
  endtask

  always @(vco_en)      show("vco_en", vco_en);
  always @(cp_en)       show("cp_en", cp_en);
  always @(hold)        show("hold", hold);
  always @(park)        show("park", park);
  always @(cal)         show("cal", cal);
  always @(div_release) show("div_release", div_release);
  always @(track_hold)  show("track_hold", track_hold);
  always @(clear)       show("clear", clear);
  always @(lock)        show("lock", lock);

  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref4);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref4);

    // cold start on the override, then lock and standby
    write(ENABLE | OVERRIDE);
    wait (lock === 1'b1);
    repeat (8) @(posedge clk_ref4);
    write(ENABLE | OVERRIDE | STANDBY);
    wait (park === 1'b1);
    repeat (16) @(posedge clk_ref4);

    // the edges are timed from the last clk_ref4 rising edge before the register changes
    fork
      write(ENABLE | OVERRIDE | WAKE);
      begin
        @(negedge dut.standby_reg);
        origin = last_rise;
        woken = 1'b1;
        $display("write %.3f", $realtime - origin);
      end
    join

    repeat (40) @(posedge clk_ref4);
    $display("end %.3f", $realtime - origin);
    $finish;
  end

endmodule
