// rx_ctrl with its lane codes and flags gathered into one vector, so the bench reads one signal a word.
module rx_ctrl_bench (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic [7:0]  err,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,
  output logic [41:0] lane_out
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

  rx_ctrl controller (
    .word_clk   (word_clk),
    .rst_n      (rst_n),
    .data       (data),
    .err        (err),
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
