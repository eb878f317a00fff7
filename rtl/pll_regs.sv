module pll_regs (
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

  output logic        enable,
  output logic        standby,
  output logic        band_override,
  output logic [3:0]  band_value,

  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        lock_lost
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS  = 4'h4;
  localparam int STATUS_BITS = 11;

  logic write_access;
  logic [STATUS_BITS-1:0] status_raw, status_sync, status_previous, status_shown;

  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign write_access = psel && penable && pwrite;

  // control
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      standby       <= 1'b0;
      band_override <= 1'b0;
      band_value    <= 4'd0;
    end else if (write_access && paddr == CONTROL) begin
      enable        <= pwdata[0];
      band_override <= pwdata[3];
      band_value    <= pwdata[7:4];
      if (!pwdata[0] || pwdata[2])
        standby <= 1'b0;
      else if (pwdata[1])
        standby <= 1'b1;
    end
  end

  // status from the clk_ref4 domain
  // A word is shown only once two synchronised samples agree, so a read never mixes the bits of
  // two sequencer states.
  assign status_raw = {lock_lost, cal_fail, lock, band, state};

  sync2 #(.WIDTH(STATUS_BITS)) status_synchroniser (
    .clk(pclk), .rst_n(rst_n), .d(status_raw), .q(status_sync)
  );

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      status_previous <= '0;
      status_shown    <= '0;
    end else begin
      status_previous <= status_sync;
      if (status_sync == status_previous)
        status_shown <= status_sync;
    end
  end

  // read data
  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      case (paddr)
        CONTROL: prdata = {24'd0, band_value, band_override, 1'b0, standby, enable};
        STATUS:  prdata = {21'd0, status_shown};
        default: prdata = 32'd0;
      endcase
    end
  end

endmodule
