// rx_ctrl with its lane codes and flags gathered into one vector, so the bench reads one signal a word.
// The bench may also load, at a falling edge, a batch of words worked out ahead for the codes in use.
// The first goes out at once and the rest one a falling edge for as long as lane_out stays as it was
// at the load. batch_end toggles at the first falling edge that plays none, so the bench is woken
// only when the codes or flags move.
module rx_ctrl_bench #(
  parameter int BATCH_WORDS = 64
) (
  input  logic                      word_clk,
  input  logic                      rst_n,
  input  logic [15:0]               data,
  input  logic [7:0]                err,
  input  logic [3:0]                reg_addr,
  input  logic [7:0]                reg_wdata,
  input  logic                      reg_write,
  output logic [7:0]                reg_rdata,
  output logic [41:0]               lane_out,
  input  logic [BATCH_WORDS*24-1:0] batch,
  input  logic [7:0]                batch_count,
  input  logic                      batch_load,
  output logic                      batch_end,
  output logic [7:0]                batch_used
);

  logic [1:0] ctle_pole;
  logic [2:0] ctle_mix;
  logic [5:0] dfe_tap;
  logic [5:0] trim_i;
  logic [5:0] trim_q;
  logic [5:0] trim_e;
  logic [7:0] margin;
  logic       cal_en;
  logic       train_done;
  logic       cal_fail;
  logic       scan_fail;
  logic       prbs_lock;

  // batch player
  logic        armed = 1'b0;
  logic        playing = 1'b0;
  logic [41:0] loaded_out;
  logic [15:0] played_data;
  logic [7:0]  played_err;

  initial begin
    batch_end  = 1'b0;
    batch_used = 8'd0;
  end

  always @(batch_load) begin
    armed      = 1'b1;
    loaded_out = lane_out;
    {played_err, played_data} = batch[23:0];
    playing    = 1'b1;
    batch_used = 8'd1;
  end

  always @(negedge word_clk) begin
    if (armed) begin
      if (batch_used < batch_count && lane_out === loaded_out) begin
        {played_err, played_data} = batch[24 * batch_used +: 24];
        playing    = 1'b1;
        batch_used = batch_used + 8'd1;
      end else begin
        armed     = 1'b0;
        playing   = 1'b0;
        batch_end = !batch_end;
      end
    end
  end

  rx_ctrl controller (
    .word_clk   (word_clk),
    .rst_n      (rst_n),
    .data       (playing ? played_data : data),
    .err        (playing ? played_err : err),
    .ctle_pole  (ctle_pole),
    .ctle_mix   (ctle_mix),
    .dfe_tap    (dfe_tap),
    .trim_i     (trim_i),
    .trim_q     (trim_q),
    .trim_e     (trim_e),
    .margin     (margin),
    .cal_en     (cal_en),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_write  (reg_write),
    .reg_rdata  (reg_rdata),
    .train_done (train_done),
    .cal_fail   (cal_fail),
    .scan_fail  (scan_fail),
    .prbs_lock  (prbs_lock)
  );

  assign lane_out = {ctle_pole, ctle_mix, dfe_tap, trim_i, trim_q, trim_e, margin, cal_en,
                     train_done, cal_fail, scan_fail, prbs_lock};

endmodule
