// Register block on the word clock. Writes are synchronous, reads are combinational, and
// reads of the code registers return the codes in use rather than the stored values.
module regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        write,
  output logic [7:0]  rdata,

  // status
  input  logic        train_done,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        scan_done,
  input  logic        scan_fail,
  input  logic        prbs_lock,
  input  logic        busy,

  // codes in use, sign and magnitude
  input  logic [1:0]  pole_use,
  input  logic [2:0]  mix_use,
  input  logic [5:0]  tap_use,
  input  logic [5:0]  trim_i_use,
  input  logic [5:0]  trim_q_use,
  input  logic [5:0]  trim_e_use,
  input  logic [7:0]  margin_use,

  // results
  input  logic [15:0] prbs_count,
  input  logic [7:0]  scan_margin,
  input  logic [4:0]  scan_code,
  input  logic [15:0] cal_words,

  // control
  output logic        start,
  output logic        override,
  output logic        lms_run,
  output logic        prbs_clear,
  output logic [3:0]  lms_shift,

  // override codes
  output logic [1:0]  pole_set,
  output logic [2:0]  mix_set,
  output logic [5:0]  tap_set,
  output logic [5:0]  trim_i_set,
  output logic [5:0]  trim_q_set,
  output logic [5:0]  trim_e_set,
  output logic [7:0]  margin_set
);

  localparam logic [7:0] ID = 8'h5A;
  localparam logic [3:0] LMS_SHIFT_RESET = 4'd5;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start      <= 1'b0;
      prbs_clear <= 1'b0;
      override   <= 1'b0;
      lms_run    <= 1'b1;
      lms_shift  <= LMS_SHIFT_RESET;
      pole_set   <= 2'd0;
      mix_set    <= 3'd4;
      tap_set    <= 6'd0;
      trim_i_set <= 6'd0;
      trim_q_set <= 6'd0;
      trim_e_set <= 6'd0;
      margin_set <= 8'd0;
    end else begin
      start      <= write && addr == 4'd0 && wdata[0];
      prbs_clear <= write && addr == 4'd0 && wdata[3];
      if (write) begin
        case (addr)
          4'd0: begin
            override <= wdata[1];
            lms_run  <= wdata[2];
          end
          4'd2: begin
            pole_set <= wdata[1:0];
            mix_set  <= wdata[4:2];
          end
          4'd3:  tap_set    <= wdata[5:0];
          4'd4:  trim_i_set <= wdata[5:0];
          4'd5:  trim_q_set <= wdata[5:0];
          4'd6:  trim_e_set <= wdata[5:0];
          4'd7:  margin_set <= wdata;
          4'd12: lms_shift  <= wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // reads
  logic [7:0] prbs_count_lo;
  logic [7:0] prbs_count_hi;
  logic [7:0] cal_words_lo;
  logic [7:0] cal_words_hi;

  assign {prbs_count_hi, prbs_count_lo} = prbs_count;
  assign {cal_words_hi, cal_words_lo}   = cal_words;

  always_comb begin
    case (addr)
      4'd0:    rdata = {4'd0, prbs_clear, lms_run, override, start};
      4'd1:    rdata = {1'b0, busy, prbs_lock, scan_fail, scan_done, cal_fail, cal_done, train_done};
      4'd2:    rdata = {3'd0, mix_use, pole_use};
      4'd3:    rdata = {2'd0, tap_use};
      4'd4:    rdata = {2'd0, trim_i_use};
      4'd5:    rdata = {2'd0, trim_q_use};
      4'd6:    rdata = {2'd0, trim_e_use};
      4'd7:    rdata = margin_use;
      4'd8:    rdata = prbs_count_lo;
      4'd9:    rdata = prbs_count_hi;
      4'd10:   rdata = scan_margin;
      4'd11:   rdata = {3'd0, scan_code};
      4'd12:   rdata = {4'd0, lms_shift};
      4'd13:   rdata = cal_words_lo;
      4'd14:   rdata = cal_words_hi;
      default: rdata = ID;
    endcase
  end

endmodule
