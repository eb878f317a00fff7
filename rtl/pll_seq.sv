module pll_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       band_override,
  input  logic [3:0] band_value,

  output logic       search_start,
  output logic       search_run,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] search_code,
  input  logic       lock,
  input  logic       lost,

  output logic [3:0] state,
  output logic       loop_closed,
  output logic       after_wake,
  output logic       cal_fail,
  output logic       lock_lost,

  output logic [3:0] band,
  output logic       vco_en,
  output logic       cp_en,
  output logic       hold,
  output logic       park,
  output logic       cal,
  output logic       div_release,
  output logic       track_hold
);

  localparam int BIAS_CYCLES  = 80;
  localparam int START_CYCLES = 8;
  localparam int ALIGN_CYCLES = 2;
  localparam int WAKE_CYCLES  = 4;

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    BIAS    = 4'd1,
    START   = 4'd2,
    SEARCH  = 4'd3,
    ALIGN   = 4'd4,
    TRACK   = 4'd5,
    STANDBY = 4'd6,
    WAKE    = 4'd7,
    FAIL    = 4'd8
  } state_t;

  state_t     current, next;
  logic [6:0] timer;
  logic       timer_done;
  logic       use_override;
  logic [3:0] band_held;
  logic [3:0] band_next;

  assign state      = current;
  assign timer_done = timer == 7'd0;

  // next state
  always_comb begin
    next = current;
    case (current)
      OFF:     if (enable) next = BIAS;
      BIAS:    if (timer_done) next = START;
      START:   if (timer_done && use_override) next = ALIGN;
               else if (timer_done) next = SEARCH;
      SEARCH:  if (search_done && search_fail) next = FAIL;
               else if (search_done) next = ALIGN;
      ALIGN:   if (timer_done) next = TRACK;
      TRACK:   if (standby) next = STANDBY;
      STANDBY: if (!standby) next = WAKE;
      WAKE:    if (timer_done) next = TRACK;
      FAIL:    next = FAIL;
      default: next = OFF;
    endcase
    if (!enable)
      next = OFF;
  end

  assign band_next = (next == SEARCH) ? search_code
                   : (current == SEARCH && search_done) ? search_code
                   : (current == START && use_override) ? band_value
                   : band_held;

  // state, timer and held values
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current      <= OFF;
      timer        <= 7'd0;
      use_override <= 1'b0;
      band_held    <= 4'd8;
      after_wake   <= 1'b0;
      cal_fail     <= 1'b0;
      lock_lost    <= 1'b0;
    end else begin
      current <= next;

      if (next != current) begin
        case (next)
          BIAS:    timer <= 7'(BIAS_CYCLES - 1);
          START:   timer <= 7'(START_CYCLES - 1);
          ALIGN:   timer <= 7'(ALIGN_CYCLES - 1);
          WAKE:    timer <= 7'(WAKE_CYCLES - 1);
          default: timer <= 7'd0;
        endcase
      end else if (!timer_done) begin
        timer <= timer - 7'd1;
      end

      // override and its code are read once, long after the write that set them
      if (current == BIAS && timer_done)
        use_override <= band_override;

      band_held <= band_next;

      if (current == OFF && next == BIAS) begin
        cal_fail  <= 1'b0;
        lock_lost <= 1'b0;
      end
      if (current == SEARCH && search_done && search_fail)
        cal_fail <= 1'b1;
      // A loss of lock leaves the loop closed, so lock_detect can qualify it again. lock_lost
      // stays set until the next cold start, and a new search needs enable cleared and set.
      if (current == TRACK && lost)
        lock_lost <= 1'b1;

      if (next == TRACK && current != TRACK)
        after_wake <= current == WAKE;
    end
  end

  assign search_start = current == START && next == SEARCH;
  assign search_run   = current == SEARCH;
  assign loop_closed  = current == TRACK;

  // analog controls, registered so that no decode glitch reaches a switch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band       <= 4'd8;
      vco_en     <= 1'b0;
      cp_en      <= 1'b0;
      hold       <= 1'b0;
      park       <= 1'b0;
      cal        <= 1'b1;
      div_release <= 1'b0;
      track_hold <= 1'b1;
    end else begin
      band       <= band_next;
      vco_en     <= next == START || next == SEARCH || next == ALIGN || next == TRACK || next == WAKE;
      cp_en      <= next == TRACK || next == WAKE;
      hold       <= next == STANDBY || next == WAKE;
      park       <= next == STANDBY || next == WAKE;
      cal        <= next == OFF || next == BIAS || next == START || next == SEARCH || next == ALIGN || next == FAIL;
      div_release <= next == SEARCH || next == TRACK;
      track_hold <= next != TRACK;
    end
  end

endmodule
