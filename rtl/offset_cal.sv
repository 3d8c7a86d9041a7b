// Offset calibration of slicers I, Q and E with the lane input shorted, where each slicer
// sees only its own offset and noise. Each trim is found by a successive approximation on
// the ones-count of 64 samples (eight words): the sign at code 0, then the five magnitude
// bits from the top, then a seventh count at the final code to judge a saturated code. The
// three slicers count on the same words, but each search steps on its own counts once two
// in a row fall on the same side of 32, so one slicer that chatters never holds the others.
// At the time-out every search that has not finished puts its trim back to 0.
module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        hold,
  input  logic        quiet,
  input  logic [15:0] data,
  input  logic [7:0]  err,
  output logic        active,
  output logic        done,
  output logic        fail,
  output logic [5:0]  trim_i,
  output logic [5:0]  trim_q,
  output logic [5:0]  trim_e,
  output logic [15:0] words
);

  localparam logic [15:0] TIMEOUT_WORDS = 16'd4096;
  localparam logic [6:0]  HALF          = 7'd32;
  // a saturated code fails only when its count is outside LOW..HIGH on the far side
  localparam logic [6:0]  LOW           = 7'd16;
  localparam logic [6:0]  HIGH          = 7'd48;

  // index 0 is I, 1 is Q, 2 is E
  logic [2:0]       negative;
  logic [2:0][4:0]  magnitude;
  logic [2:0][6:0]  count;
  logic [2:0]       have_previous;
  logic [2:0]       previous_up;
  logic [2:0][2:0]  step;
  logic [2:0]       finished;
  logic [2:0]       failed;
  logic [2:0]       word_index;

  logic [2:0][7:0]  samples;
  logic [2:0][6:0]  total;
  logic [2:0]       up;
  logic [2:0]       sided;
  logic [2:0]       agree_now;
  logic [2:0]       bad;
  logic [2:0]       negative_next;
  logic [2:0][4:0]  magnitude_next;
  logic             running;
  logic             count_end;
  logic [2:0]       last_step;
  logic [2:0]       finished_next;
  logic [2:0]       failed_next;
  logic             timeout;

  // samples of each slicer
  assign samples[0] = {data[14], data[12], data[10], data[8], data[6], data[4], data[2], data[0]};
  assign samples[1] = {data[15], data[13], data[11], data[9], data[7], data[5], data[3], data[1]};
  assign samples[2] = err;

  assign running   = active && !hold;
  assign count_end = running && quiet && word_index == 3'd7;
  assign timeout   = running && words == TIMEOUT_WORDS - 16'd1;

  // side of each count and the next code
  for (genvar x = 0; x < 3; x++) begin : trim
    logic [4:0] bit_tested;
    logic [4:0] kept;

    assign total[x]     = count[x] + 7'($countones(samples[x]));
    assign up[x]        = total[x] > HALF;
    assign sided[x]     = total[x] != HALF;
    assign agree_now[x] = count_end && !finished[x] && have_previous[x] && sided[x]
                       && previous_up[x] == up[x];
    assign bad[x]       = magnitude[x] == 5'd31 && (negative[x] ? total[x] < LOW : total[x] > HIGH);
    assign last_step[x] = step[x] == 3'd6;

    // sign first, then one magnitude bit a step from the top
    assign bit_tested = step[x] == 3'd0 ? 5'd0 : 5'd16 >> (step[x] - 3'd1);
    assign kept       = up[x] == negative[x] ? magnitude[x] & ~bit_tested : magnitude[x];

    assign negative_next[x]  = step[x] == 3'd0 ? !up[x] : negative[x];
    assign magnitude_next[x] = step[x] == 3'd0 ? 5'd16
                             : step[x] < 3'd5 ? kept | (bit_tested >> 1)
                             : step[x] == 3'd5 ? kept : magnitude[x];
  end

  assign finished_next = finished | (agree_now & last_step);
  assign failed_next   = failed | (agree_now & last_step & bad);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active        <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      words         <= 16'd0;
      step          <= '0;
      finished      <= 3'd0;
      failed        <= 3'd0;
      word_index    <= 3'd0;
      negative      <= 3'd0;
      magnitude     <= '0;
      count         <= '0;
      have_previous <= 3'd0;
      previous_up   <= 3'd0;
    end else if (start && !hold) begin
      active        <= 1'b1;
      done          <= 1'b0;
      fail          <= 1'b0;
      words         <= 16'd0;
      step          <= '0;
      finished      <= 3'd0;
      failed        <= 3'd0;
      word_index    <= 3'd0;
      negative      <= 3'd0;
      magnitude     <= '0;
      count         <= '0;
      have_previous <= 3'd0;
    end else if (running) begin
      if (words != 16'hFFFF)
        words <= words + 16'd1;

      // counting
      if (quiet) begin
        word_index <= word_index + 3'd1;
        count      <= word_index == 3'd7 ? '0 : total;
      end

      // one count over, and a step for every search whose last two counts agree
      if (count_end) begin
        have_previous <= sided;
        previous_up   <= up;
        finished      <= finished_next;
        failed        <= failed_next;
        for (int x = 0; x < 3; x++) begin
          if (agree_now[x]) begin
            have_previous[x] <= 1'b0;
            if (!last_step[x]) begin
              step[x]      <= step[x] + 3'd1;
              negative[x]  <= negative_next[x];
              magnitude[x] <= magnitude_next[x];
            end
          end
        end
      end

      if (count_end && &finished_next) begin
        active <= 1'b0;
        done   <= !(|failed_next);
        fail   <= |failed_next;
      end else if (timeout) begin
        active <= 1'b0;
        fail   <= 1'b1;
        for (int x = 0; x < 3; x++) begin
          if (!finished_next[x]) begin
            negative[x]  <= 1'b0;
            magnitude[x] <= 5'd0;
          end
        end
      end
    end
  end

  // sign and magnitude out, no negative zero
  assign trim_i = {negative[0] && magnitude[0] != 5'd0, magnitude[0]};
  assign trim_q = {negative[1] && magnitude[1] != 5'd0, magnitude[1]};
  assign trim_e = {negative[2] && magnitude[2] != 5'd0, magnitude[2]};

endmodule
