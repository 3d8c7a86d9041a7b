// Sign-sign LMS for the DFE tap and the data level, on the I samples decided as 1. Slicer E
// says whether such a sample lies above the margin threshold, and that sign moves the margin
// towards the median level of the ones and the tap by its correlation with the previous
// bit. The summed signs of a word are registered and added into the accumulators on the
// next word, and a code steps by one only when its accumulator passes 2^shift, so the codes
// do not dither on every word.
module dfe_lms (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              hold,
  input  logic              adapt,
  input  logic              quiet,
  input  logic [15:0]       data,
  input  logic [7:0]        err,
  input  logic [3:0]        shift,
  output logic signed [5:0] tap,
  output logic signed [7:0] margin
);

  logic               last_bit;
  logic               step_valid;
  logic signed [4:0]  tap_step;
  logic signed [4:0]  margin_step;
  logic signed [16:0] tap_sum;
  logic signed [16:0] margin_sum;

  logic [7:0]         decided_one;
  logic [7:0]         previous_i;
  logic [7:0]         above;
  logic [7:0]         below;
  logic [7:0]         agree;
  logic [7:0]         disagree;
  logic signed [16:0] tap_next;
  logic signed [16:0] margin_next;
  logic signed [16:0] limit;

  // word's signs
  assign decided_one = {data[14], data[12], data[10], data[8], data[6], data[4], data[2], data[0]};
  assign previous_i  = {data[13], data[11], data[9], data[7], data[5], data[3], data[1], last_bit};
  assign above       = decided_one & err;
  assign below       = decided_one & ~err;
  assign agree       = decided_one & ~(err ^ previous_i);
  assign disagree    = decided_one & (err ^ previous_i);

  // Step of the word before. It is dropped if adapt has fallen or hold has risen since, so
  // the codes stop at the same edge as before the split.
  assign tap_next    = tap_sum + 17'(tap_step);
  assign margin_next = margin_sum + 17'(margin_step);
  assign limit       = 17'sd1 <<< shift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bit    <= 1'b0;
      step_valid  <= 1'b0;
      tap_step    <= 5'sd0;
      margin_step <= 5'sd0;
      tap         <= 6'sd0;
      margin      <= 8'sd0;
      tap_sum     <= 17'sd0;
      margin_sum  <= 17'sd0;
    end else begin
      last_bit    <= data[15];
      step_valid  <= adapt && quiet && !hold && !clear;
      tap_step    <= 5'($countones(agree)) - 5'($countones(disagree));
      margin_step <= 5'($countones(above)) - 5'($countones(below));

      if (clear) begin
        tap        <= 6'sd0;
        margin     <= 8'sd0;
        tap_sum    <= 17'sd0;
        margin_sum <= 17'sd0;
      end else if (step_valid && adapt && !hold) begin
        // tap
        if (tap_next >= limit) begin
          tap_sum <= 17'sd0;
          if (tap != 6'sd31)
            tap <= tap + 6'sd1;
        end else if (tap_next <= -limit) begin
          tap_sum <= 17'sd0;
          if (tap != -6'sd31)
            tap <= tap - 6'sd1;
        end else begin
          tap_sum <= tap_next;
        end

        // margin
        if (margin_next >= limit) begin
          margin_sum <= 17'sd0;
          if (margin != 8'sd127)
            margin <= margin + 8'sd1;
        end else if (margin_next <= -limit) begin
          margin_sum <= 17'sd0;
          if (margin != -8'sd127)
            margin <= margin - 8'sd1;
        end else begin
          margin_sum <= margin_next;
        end
      end
    end
  end

endmodule
