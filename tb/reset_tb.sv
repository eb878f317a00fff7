`timescale 1ns/1ps

module reset_tb;

  logic        clk_ref4 = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = 4'd0;
  logic [31:0] pwdata = 32'd0;
  // the analog blocks are off after reset, so their outputs may be anything
  logic        tap_i = 1'bx;
  logic        tap_q = 1'bx;
  logic        lock_flag = 1'bx;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band;
  logic        vco_en, cp_en, hold, park, cal, div_release, clear, track_hold, lock;

  pll_logic dut (.*);

  always #12.8 clk_ref4 = !clk_ref4;
  always #12.5 pclk = !pclk;

  localparam int OUTPUTS = 13;
  bit   seen [OUTPUTS];
  int   unknowns = 0;

  task automatic check(input string when);
    logic unknown [OUTPUTS];
    string names [OUTPUTS] = '{"prdata", "pready", "pslverr", "band", "vco_en", "cp_en", "hold",
                               "park", "cal", "div_release", "clear", "track_hold", "lock"};
    unknown[0]  = $isunknown(prdata);
    unknown[1]  = $isunknown(pready);
    unknown[2]  = $isunknown(pslverr);
    unknown[3]  = $isunknown(band);
    unknown[4]  = $isunknown(vco_en);
    unknown[5]  = $isunknown(cp_en);
    unknown[6]  = $isunknown(hold);
    unknown[7]  = $isunknown(park);
    unknown[8]  = $isunknown(cal);
    unknown[9]  = $isunknown(div_release);
    unknown[10] = $isunknown(clear);
    unknown[11] = $isunknown(track_hold);
    unknown[12] = $isunknown(lock);
    for (int index = 0; index < OUTPUTS; index++) begin
      if (unknown[index] && !seen[index]) begin
        seen[index] = 1'b1;
        unknowns++;
        $display("unknown output %s %s", names[index], when);
      end
    end
  endtask

  // read both registers through the bus, so prdata is checked while selected too
  task automatic read(input logic [3:0] address);
    @(posedge pclk);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    #1;
    check($sformatf("reading %0h", address));
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  initial begin
    rst_n = 1'b0;
    #1;
    check("in reset");
    repeat (4) @(posedge clk_ref4);
    #1;
    check("in reset");

    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk_ref4);
      #1;
      check("after reset");
      @(negedge clk_ref4);
      #1;
      check("after reset");
    end
    read(4'h0);
    read(4'h4);

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
