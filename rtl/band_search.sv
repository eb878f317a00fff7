module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       run,
  input  logic       tap_i,
  input  logic       tap_q,
  output logic [3:0] code,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  localparam int SETTLE_CYCLES = 8;
  localparam int TRIAL_CYCLES  = 64;
  localparam int FINAL_CYCLES  = 128;
  // the nearer band must lie within four final counts (39 MHz) of 5.0 GHz
  localparam int FAR_COUNTS    = 4;

  typedef enum logic [2:0] {
    IDLE, TRIAL_SETTLE, TRIAL_COUNT, FIRST_SETTLE, FIRST_COUNT, SECOND_SETTLE, SECOND_COUNT
  } phase_t;

  phase_t      phase;
  logic [7:0]  timer;
  logic [1:0]  bit_index;
  logic [3:0]  kept;
  logic [3:0]  chosen;
  logic [3:0]  neighbour;
  logic signed [9:0] count;
  logic signed [9:0] first_count;
  logic        toggled;
  logic        bad_step;
  logic [1:0]  tap_fall_meta, tap_fall, tap_rise;
  logic [1:0]  phase_now, phase_before, step;
  logic        tap_moved;
  logic signed [9:0] step_value;
  logic signed [9:0] total;
  logic        counting, last_count, broken;
  logic [3:0]  next_kept;

  // tap synchronisers
  // The count runs on the falling edge samples. The rising edge samples are half a cycle away
  // and always differ from them while the tap runs near clk_ref4, which is the toggle check.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_fall_meta <= 2'b00;
      tap_fall      <= 2'b00;
    end else begin
      tap_fall_meta <= {tap_i, tap_q};
      tap_fall      <= tap_fall_meta;
    end
  end

  sync2 #(.WIDTH(2)) rise_synchroniser (
    .clk(clk), .rst_n(rst_n), .d({tap_i, tap_q}), .q(tap_rise)
  );

  // quarter-cycle phase of the Johnson tap: (i, q) = 00, 10, 11, 01
  assign phase_now = {tap_fall[0], tap_fall[1] ^ tap_fall[0]};
  assign step      = phase_now - phase_before;
  assign tap_moved = tap_rise != tap_fall;

  always_comb begin
    case (step)
      2'd1:    step_value = 10'sd1;
      2'd3:    step_value = -10'sd1;
      default: step_value = 10'sd0;
    endcase
  end

  assign counting   = phase == TRIAL_COUNT || phase == FIRST_COUNT || phase == SECOND_COUNT;
  assign last_count = counting && timer == 8'd0;
  assign total      = count + step_value;
  assign broken     = !(toggled || tap_moved) || bad_step || step == 2'd2;

  // bands fall as the code rises, so a fast tap keeps the trial bit
  assign next_kept  = total >= 0 ? code : kept;

  function automatic logic [9:0] magnitude(input logic signed [9:0] value);
    magnitude = value < 0 ? -value : value;
  endfunction

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      timer        <= 8'd0;
      bit_index    <= 2'd3;
      kept         <= 4'd0;
      code         <= 4'd8;
      chosen       <= 4'd0;
      neighbour    <= 4'd0;
      count        <= 10'sd0;
      first_count  <= 10'sd0;
      toggled      <= 1'b0;
      bad_step     <= 1'b0;
      phase_before <= 2'd0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      phase_before <= phase_now;
      done <= 1'b0;
      if (phase != IDLE)
        timer <= timer - 8'd1;

      case (phase)
        IDLE: begin
          if (start) begin
            phase     <= TRIAL_SETTLE;
            timer     <= 8'(SETTLE_CYCLES - 1);
            bit_index <= 2'd3;
            kept      <= 4'd0;
            code      <= 4'd8;
            busy      <= 1'b1;
            fail      <= 1'b0;
          end
        end

        TRIAL_SETTLE, FIRST_SETTLE, SECOND_SETTLE: begin
          count    <= 10'sd0;
          toggled  <= 1'b0;
          bad_step <= 1'b0;
          if (timer == 8'd0) begin
            case (phase)
              TRIAL_SETTLE: begin
                phase <= TRIAL_COUNT;
                timer <= 8'(TRIAL_CYCLES - 1);
              end
              FIRST_SETTLE: begin
                phase <= FIRST_COUNT;
                timer <= 8'(FINAL_CYCLES - 1);
              end
              default: begin
                phase <= SECOND_COUNT;
                timer <= 8'(FINAL_CYCLES - 1);
              end
            endcase
          end
        end

        TRIAL_COUNT, FIRST_COUNT, SECOND_COUNT: begin
          count <= count + step_value;
          if (tap_moved)
            toggled <= 1'b1;
          if (step == 2'd2)
            bad_step <= 1'b1;
          if (timer == 8'd0)
            phase <= IDLE;
        end

        default: phase <= IDLE;
      endcase

      // abort, then decisions
      if (!run && !start) begin
        phase <= IDLE;
        busy  <= 1'b0;
      end else if (last_count) begin
        if (broken) begin
          fail  <= 1'b1;
          busy  <= 1'b0;
          done  <= 1'b1;
          phase <= IDLE;
        end else if (phase == TRIAL_COUNT) begin
          kept <= next_kept;
          if (bit_index == 2'd0) begin
            code   <= next_kept;
            chosen <= next_kept;
            phase  <= FIRST_SETTLE;
            timer  <= 8'(SETTLE_CYCLES - 1);
          end else begin
            code      <= next_kept | (4'd1 << (bit_index - 2'd1));
            bit_index <= bit_index - 2'd1;
            phase     <= TRIAL_SETTLE;
            timer     <= 8'(SETTLE_CYCLES - 1);
          end
        end else if (phase == FIRST_COUNT) begin
          first_count <= total;
          if ((total >= 0 && chosen == 4'd15) || (total < 0 && chosen == 4'd0)) begin
            fail <= magnitude(total) > FAR_COUNTS;
            busy <= 1'b0;
            done <= 1'b1;
            phase <= IDLE;
          end else begin
            neighbour <= total >= 0 ? chosen + 4'd1 : chosen - 4'd1;
            code      <= total >= 0 ? chosen + 4'd1 : chosen - 4'd1;
            phase     <= SECOND_SETTLE;
            timer     <= 8'(SETTLE_CYCLES - 1);
          end
        end else begin
          if (magnitude(total) < magnitude(first_count)) begin
            code <= neighbour;
            fail <= magnitude(total) > FAR_COUNTS;
          end else begin
            code <= chosen;
            fail <= magnitude(first_count) > FAR_COUNTS;
          end
          busy  <= 1'b0;
          done  <= 1'b1;
          phase <= IDLE;
        end
      end
    end
  end

endmodule
