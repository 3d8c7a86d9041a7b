// Training sequence and margin scan. After reset or a start it calibrates the offsets at the
// reset codes, then for each of the 32 CTLE codes settles, adapts the tap and margin, freezes
// the tap and steps the margin up over ones and down over zeros until slicer E misses, which
// gives the vertical opening at that code. The code of the largest opening is applied, the
// offsets are calibrated again there and the tap adapts once more before training is done.
module margin_scan (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              hold,
  input  logic              quiet,
  input  logic [7:0]        samples_i,
  input  logic [7:0]        err,
  input  logic              lms_run,

  // offset calibration
  input  logic              cal_active,
  input  logic              cal_fail,
  output logic              cal_start,

  // tap and margin loop
  output logic              lms_clear,
  output logic              lms_adapt,
  output logic              stepping,
  output logic signed [7:0] step_margin,

  // codes and results
  output logic [1:0]        pole,
  output logic [2:0]        mix,
  output logic              train_done,
  output logic              scan_done,
  output logic              scan_fail,
  output logic              busy,
  output logic [7:0]        scan_margin,
  output logic [4:0]        scan_code
);

  localparam logic [11:0] SETTLE_WORDS = 12'd64;
  localparam logic [11:0] ADAPT_WORDS  = 12'd1024;
  localparam logic [11:0] FINAL_WORDS  = 12'd2048;
  localparam logic [3:0]  STEP_WORDS   = 4'd8;
  localparam logic [8:0]  STEP_LIMIT   = 9'd256;
  localparam logic [12:0] CODE_LIMIT   = 13'd4096;
  localparam logic [1:0]  POLE_RESET   = 2'd0;
  localparam logic [2:0]  MIX_RESET    = 3'd4;

  typedef enum logic [2:0] {
    LAUNCH, CALIBRATE, SCAN, RECALIBRATE, CALIBRATE_AGAIN, FINAL, DONE
  } state_t;

  typedef enum logic [1:0] {SETTLE, ADAPT, UP, DOWN} phase_t;

  state_t            state;
  phase_t            phase;
  logic              trained;
  logic [11:0]       phase_words;
  logic [12:0]       code_words;
  logic [8:0]        step_words;
  logic [3:0]        step_quiet;
  logic              seen;
  logic [4:0]        index;
  logic signed [7:0] upper;
  logic              best_valid;

  logic              running;
  logic [7:0]        qualifying;
  logic              miss;
  logic              seen_next;
  logic [3:0]        step_quiet_next;
  logic [8:0]        step_words_next;
  logic              step_passed;
  logic              step_timeout;
  logic              code_timeout;
  logic              at_end;
  logic [7:0]        vertical;
  logic              edge_found;
  logic              code_over;
  logic              code_valid;
  logic [4:0]        next_index;

  assign running = !hold;

  // ones for the upper edge, zeros for the lower
  assign qualifying = phase == DOWN ? ~samples_i : samples_i;
  assign miss       = quiet && (phase == DOWN ? |(qualifying & err) : |(qualifying & ~err));

  assign seen_next       = seen || (quiet && |qualifying);
  assign step_quiet_next = quiet && step_quiet != STEP_WORDS ? step_quiet + 4'd1 : step_quiet;
  assign step_words_next = step_words + 9'd1;
  assign step_passed     = step_quiet_next == STEP_WORDS && seen_next;
  assign step_timeout    = !seen_next && step_words_next == STEP_LIMIT;
  assign code_timeout    = code_words == CODE_LIMIT - 13'd1;
  assign at_end          = phase == DOWN ? step_margin == -8'sd127 : step_margin == 8'sd127;
  assign edge_found      = (phase == UP || phase == DOWN) && (miss || (step_passed && at_end));
  // upper >= 0 >= lower, so the opening (0 to 254) fits eight bits without a sign
  assign vertical        = 8'(upper - step_margin);
  assign next_index      = index + 5'd1;

  // a code ends at its lower edge or at a time-out, which leaves it invalid
  assign code_over = code_timeout || ((phase == UP || phase == DOWN) && step_timeout)
                  || (phase == DOWN && edge_found);

  // A miss at margin 0 on either side leaves the code invalid, whatever the other side
  // found. Slicer E stuck, or an eye closed at every code, then ends in scan_fail.
  assign code_valid = phase == DOWN && edge_found && upper > 8'sd0 && step_margin < 8'sd0;

  // outputs of the state
  assign cal_start  = state == LAUNCH || (state == RECALIBRATE && best_valid);
  assign lms_clear  = state == LAUNCH || state == RECALIBRATE
                   || (state == SCAN && phase == SETTLE) || (state == DONE && !trained);
  assign lms_adapt  = (state == SCAN && phase == ADAPT) || state == FINAL
                   || (state == DONE && trained && lms_run);
  assign stepping   = state == SCAN && (phase == UP || phase == DOWN);
  assign train_done = state == DONE;
  assign busy       = state != DONE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= LAUNCH;
      phase       <= SETTLE;
      trained     <= 1'b0;
      phase_words <= 12'd0;
      code_words  <= 13'd0;
      step_words  <= 9'd0;
      step_quiet  <= 4'd0;
      seen        <= 1'b0;
      index       <= 5'd0;
      upper       <= 8'sd0;
      step_margin <= 8'sd0;
      best_valid  <= 1'b0;
      pole        <= POLE_RESET;
      mix         <= MIX_RESET;
      scan_done   <= 1'b0;
      scan_fail   <= 1'b0;
      scan_margin <= 8'd0;
      scan_code   <= 5'd0;
    end else if (start) begin
      state       <= LAUNCH;
      trained     <= 1'b0;
      pole        <= POLE_RESET;
      mix         <= MIX_RESET;
      scan_done   <= 1'b0;
      scan_fail   <= 1'b0;
      scan_margin <= 8'd0;
      scan_code   <= 5'd0;
    end else if (running) begin
      case (state)
        LAUNCH: begin
          pole  <= POLE_RESET;
          mix   <= MIX_RESET;
          state <= CALIBRATE;
        end

        // offsets at the reset codes; the scan is skipped after a failure
        CALIBRATE: begin
          if (!cal_active) begin
            if (cal_fail) begin
              state <= DONE;
            end else begin
              state       <= SCAN;
              phase       <= SETTLE;
              index       <= 5'd0;
              best_valid  <= 1'b0;
              pole        <= 2'd0;
              mix         <= 3'd0;
              phase_words <= 12'd0;
              code_words  <= 13'd0;
            end
          end
        end

        SCAN: begin
          code_words <= code_words + 13'd1;

          if (code_over) begin
            phase       <= SETTLE;
            phase_words <= 12'd0;
            code_words  <= 13'd0;
            step_words  <= 9'd0;
            step_quiet  <= 4'd0;
            seen        <= 1'b0;
            if (code_valid && (!best_valid || vertical > scan_margin)) begin
              best_valid  <= 1'b1;
              scan_margin <= vertical;
              scan_code   <= {mix, pole};
            end
            if (index == 5'd31) begin
              state <= RECALIBRATE;
            end else begin
              index <= index + 5'd1;
              pole  <= next_index[4:3];
              mix   <= next_index[2:0];
            end
          end else begin
            case (phase)
              SETTLE: begin
                phase_words <= phase_words + 12'd1;
                if (phase_words == SETTLE_WORDS - 12'd1) begin
                  phase       <= ADAPT;
                  phase_words <= 12'd0;
                end
              end

              ADAPT: begin
                phase_words <= phase_words + 12'd1;
                if (phase_words == ADAPT_WORDS - 12'd1) begin
                  phase       <= UP;
                  phase_words <= 12'd0;
                  step_margin <= 8'sd0;
                  step_words  <= 9'd0;
                  step_quiet  <= 4'd0;
                  seen        <= 1'b0;
                end
              end

              // a lower edge ends the code above, so an edge here is the upper one
              default: begin
                if (edge_found) begin
                  upper       <= step_margin;
                  step_margin <= 8'sd0;
                  phase       <= DOWN;
                  step_words  <= 9'd0;
                  step_quiet  <= 4'd0;
                  seen        <= 1'b0;
                end else if (step_passed) begin
                  step_margin <= phase == UP ? step_margin + 8'sd1 : step_margin - 8'sd1;
                  step_words  <= 9'd0;
                  step_quiet  <= 4'd0;
                  seen        <= 1'b0;
                end else begin
                  step_words <= step_words_next;
                  step_quiet <= step_quiet_next;
                  seen       <= seen_next;
                end
              end
            endcase
          end
        end

        // the best code, or the reset codes when no code was valid
        RECALIBRATE: begin
          scan_done <= 1'b1;
          if (best_valid) begin
            pole  <= scan_code[1:0];
            mix   <= scan_code[4:2];
            state <= CALIBRATE_AGAIN;
          end else begin
            pole      <= POLE_RESET;
            mix       <= MIX_RESET;
            scan_fail <= 1'b1;
            state     <= DONE;
          end
        end

        CALIBRATE_AGAIN: begin
          phase_words <= 12'd0;
          if (!cal_active && cal_fail)
            state <= DONE;
          else if (!cal_active)
            state <= FINAL;
        end

        FINAL: begin
          phase_words <= phase_words + 12'd1;
          if (phase_words == FINAL_WORDS - 12'd1) begin
            trained <= 1'b1;
            state   <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
