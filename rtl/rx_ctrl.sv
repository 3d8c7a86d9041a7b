// Lane controller. Training runs by itself after reset: offset calibration at the reset
// codes, the margin scan over the 32 CTLE codes, calibration again at the picked code and a
// last adaptation of tap and margin, after which the LMS loop keeps running. The lane word
// is registered on its way in, and a word counts only when the codes were steady while it
// was sampled and are still the same, because the DACs and slicers may still be switching.
module rx_ctrl (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic [7:0]  err,
  output logic [1:0]  ctle_pole,
  output logic [2:0]  ctle_mix,
  output logic [5:0]  dfe_tap,
  output logic [5:0]  trim_i,
  output logic [5:0]  trim_q,
  output logic [5:0]  trim_e,
  output logic [7:0]  margin,
  output logic        cal_en,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,
  output logic        train_done,
  output logic        cal_fail,
  output logic        scan_fail,
  output logic        prbs_lock
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // registers
  logic        start;
  logic        override;
  logic        lms_run;
  logic        prbs_clear;
  logic [3:0]  lms_shift;
  logic [1:0]  pole_set;
  logic [2:0]  mix_set;
  logic [5:0]  tap_set;
  logic [5:0]  trim_i_set;
  logic [5:0]  trim_q_set;
  logic [5:0]  trim_e_set;
  logic [7:0]  margin_set;

  // training
  logic        cal_start;
  logic        cal_active;
  logic        cal_done;
  logic [15:0] cal_words;
  logic [5:0]  trim_i_cal;
  logic [5:0]  trim_q_cal;
  logic [5:0]  trim_e_cal;
  logic        lms_clear;
  logic        lms_adapt;
  logic        stepping;
  logic signed [7:0] step_margin;
  logic signed [5:0] lms_tap;
  logic signed [7:0] lms_margin;
  logic [1:0]  pole_scan;
  logic [2:0]  mix_scan;
  logic        scan_done;
  logic        busy;
  logic [7:0]  scan_margin;
  logic [4:0]  scan_code;
  logic [15:0] prbs_count;
  logic [7:0]  samples_i;

  // codes
  logic [5:0]  tap_train;
  logic [7:0]  margin_train;
  logic [37:0] codes;
  logic [37:0] codes_last;
  logic        quiet;

  // input word
  logic [15:0] data_word;
  logic [7:0]  err_word;
  logic        quiet_sampled;
  logic        cal_en_sampled;
  logic        quiet_word;

  // The lane word settles only 680 ps into the cycle, so it is registered before any logic
  // uses it. A registered word was sampled under the codes of the cycle before, so it also
  // needs those codes to still be in use, and the PRBS checker follows cal_en a word late.
  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      data_word      <= 16'd0;
      err_word       <= 8'd0;
      quiet_sampled  <= 1'b0;
      cal_en_sampled <= 1'b0;
    end else begin
      data_word      <= data;
      err_word       <= err;
      quiet_sampled  <= quiet;
      cal_en_sampled <= cal_en;
    end
  end

  assign quiet_word = quiet && quiet_sampled;
  assign samples_i  = {data_word[14], data_word[12], data_word[10], data_word[8],
                       data_word[6], data_word[4], data_word[2], data_word[0]};

  regs registers (
    .clk         (word_clk),
    .rst_n       (reset_n),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .write       (reg_write),
    .rdata       (reg_rdata),
    .train_done  (train_done),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .scan_done   (scan_done),
    .scan_fail   (scan_fail),
    .prbs_lock   (prbs_lock),
    .busy        (busy),
    .pole_use    (ctle_pole),
    .mix_use     (ctle_mix),
    .tap_use     (dfe_tap),
    .trim_i_use  (trim_i),
    .trim_q_use  (trim_q),
    .trim_e_use  (trim_e),
    .margin_use  (margin),
    .prbs_count  (prbs_count),
    .scan_margin (scan_margin),
    .scan_code   (scan_code),
    .cal_words   (cal_words),
    .start       (start),
    .override    (override),
    .lms_run     (lms_run),
    .prbs_clear  (prbs_clear),
    .lms_shift   (lms_shift),
    .pole_set    (pole_set),
    .mix_set     (mix_set),
    .tap_set     (tap_set),
    .trim_i_set  (trim_i_set),
    .trim_q_set  (trim_q_set),
    .trim_e_set  (trim_e_set),
    .margin_set  (margin_set)
  );

  offset_cal calibration (
    .clk    (word_clk),
    .rst_n  (reset_n),
    .start  (cal_start),
    .hold   (override),
    .quiet  (quiet_word),
    .data   (data_word),
    .err    (err_word),
    .active (cal_active),
    .done   (cal_done),
    .fail   (cal_fail),
    .trim_i (trim_i_cal),
    .trim_q (trim_q_cal),
    .trim_e (trim_e_cal),
    .words  (cal_words)
  );

  dfe_lms lms (
    .clk    (word_clk),
    .rst_n  (reset_n),
    .clear  (lms_clear),
    .hold   (override),
    .adapt  (lms_adapt && !cal_active),
    .quiet  (quiet_word),
    .data   (data_word),
    .err    (err_word),
    .shift  (lms_shift),
    .tap    (lms_tap),
    .margin (lms_margin)
  );

  margin_scan scan (
    .clk         (word_clk),
    .rst_n       (reset_n),
    .start       (start),
    .hold        (override),
    .quiet       (quiet_word),
    .samples_i   (samples_i),
    .err         (err_word),
    .lms_run     (lms_run),
    .cal_active  (cal_active),
    .cal_fail    (cal_fail),
    .cal_start   (cal_start),
    .lms_clear   (lms_clear),
    .lms_adapt   (lms_adapt),
    .stepping    (stepping),
    .step_margin (step_margin),
    .pole        (pole_scan),
    .mix         (mix_scan),
    .train_done  (train_done),
    .scan_done   (scan_done),
    .scan_fail   (scan_fail),
    .busy        (busy),
    .scan_margin (scan_margin),
    .scan_code   (scan_code)
  );

  prbs7_check prbs (
    .clk    (word_clk),
    .rst_n  (reset_n),
    .enable (!cal_en_sampled),
    .clear  (prbs_clear),
    .data   (data_word),
    .lock   (prbs_lock),
    .count  (prbs_count)
  );

  // tap and margin to sign and magnitude, zero while calibrating
  function automatic logic [5:0] tap_code(input logic signed [5:0] value);
    tap_code = value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  function automatic logic [7:0] margin_code(input logic signed [7:0] value);
    margin_code = value < 0 ? {1'b1, 7'(-value)} : {1'b0, 7'(value)};
  endfunction

  assign tap_train    = cal_active ? 6'd0 : tap_code(lms_tap);
  assign margin_train = cal_active ? 8'd0 : margin_code(stepping ? step_margin : lms_margin);

  // lane codes
  assign ctle_pole = override ? pole_set   : pole_scan;
  assign ctle_mix  = override ? mix_set    : mix_scan;
  assign dfe_tap   = override ? tap_set    : tap_train;
  assign trim_i    = override ? trim_i_set : trim_i_cal;
  assign trim_q    = override ? trim_q_set : trim_q_cal;
  assign trim_e    = override ? trim_e_set : trim_e_cal;
  assign margin    = override ? margin_set : margin_train;
  assign cal_en    = !override && cal_active;

  // word after a code change
  assign codes = {ctle_pole, ctle_mix, dfe_tap, trim_i, trim_q, trim_e, margin, cal_en};
  assign quiet = codes == codes_last;

  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n)
      codes_last <= {2'd0, 3'd4, 6'd0, 6'd0, 6'd0, 6'd0, 8'd0, 1'b0};
    else
      codes_last <= codes;
  end

endmodule
