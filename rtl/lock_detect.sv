module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic after_wake,
  input  logic lock_flag,
  output logic clear,
  output logic lock,
  output logic lost
);

  localparam int CLEAN_CYCLES      = 16;
  localparam int WAKE_CLEAN_CYCLES = 8;
  localparam int DIRTY_CYCLES      = 4;

  logic       clear_rise, clear_fall;
  logic       flag;
  logic [1:0] running;
  logic [4:0] clean;
  logic [2:0] dirty;
  logic       locked_before;
  logic [4:0] needed;

  // clear pulse
  // clear is high for the first half of every cycle and low for the second, so the flag collects
  // the two reference edges of the second half and is read on the next rising edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      clear_rise <= 1'b0;
    else
      clear_rise <= !clear_rise;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      clear_fall <= 1'b0;
    else
      clear_fall <= clear_rise;
  end

  assign clear = clear_rise ^ clear_fall;

  sync2 flag_synchroniser (.clk(clk), .rst_n(rst_n), .d(lock_flag), .q(flag));

  // qualification
  // The first two samples after the loop closes were taken with the detector still disabled, so
  // they are dropped.
  assign needed = (after_wake && !locked_before) ? 5'(WAKE_CLEAN_CYCLES) : 5'(CLEAN_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running       <= 2'b00;
      clean         <= 5'd0;
      dirty         <= 3'd0;
      lock          <= 1'b0;
      lost          <= 1'b0;
      locked_before <= 1'b0;
    end else begin
      running <= {running[0], run};
      lost    <= 1'b0;

      if (!run || !running[1]) begin
        clean <= 5'd0;
        dirty <= 3'd0;
        lock  <= 1'b0;
        if (!run)
          locked_before <= 1'b0;
      end else if (flag) begin
        clean <= 5'd0;
        if (lock) begin
          if (dirty == 3'(DIRTY_CYCLES - 1)) begin
            lock  <= 1'b0;
            lost  <= 1'b1;
            dirty <= 3'd0;
          end else begin
            dirty <= dirty + 3'd1;
          end
        end
      end else begin
        dirty <= 3'd0;
        if (clean != 5'd31)
          clean <= clean + 5'd1;
        if (clean + 5'd1 >= needed) begin
          lock          <= 1'b1;
          locked_before <= 1'b1;
        end
      end
    end
  end

endmodule
