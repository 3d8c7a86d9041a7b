// rx_ctrl with every port on a testbench signal of its own name, and a 10 ns word clock

  logic        word_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] data = 16'd0;
  logic [7:0]  err = 8'd0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_write = 1'b0;
  logic [1:0]  ctle_pole;
  logic [2:0]  ctle_mix;
  logic [5:0]  dfe_tap;
  logic [5:0]  trim_i;
  logic [5:0]  trim_q;
  logic [5:0]  trim_e;
  logic [7:0]  margin;
  logic        cal_en;
  logic [7:0]  reg_rdata;
  logic        train_done;
  logic        cal_fail;
  logic        scan_fail;
  logic        prbs_lock;

  rx_ctrl dut (.*);

  always #5 word_clk = ~word_clk;
