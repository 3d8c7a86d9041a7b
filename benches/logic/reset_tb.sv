// Reset test of rx_ctrl in Icarus
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 8;
  localparam int OUTPUT_BITS  = 50;

  `include "rx_ctrl_dut.svh"

  logic [OUTPUT_BITS-1:0] outputs;
  integer seed;
  integer cycles;
  integer unknown;

  assign outputs = {ctle_pole, ctle_mix, dfe_tap, trim_i, trim_q, trim_e, margin, cal_en,
                    reg_rdata, train_done, cal_fail, scan_fail, prbs_lock};

  task automatic drive_random();
    data      = 16'($random(seed));
    err       = 8'($random(seed));
    reg_addr  = 4'($random(seed));
    reg_wdata = 8'($random(seed));
    reg_write = ($random(seed) & 7) == 0;
  endtask

  function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] value);
    count_unknown = 0;
    for (int n = 0; n < OUTPUT_BITS; n++)
      if (value[n] !== 1'b0 && value[n] !== 1'b1)
        count_unknown++;
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 256;
    unknown = 0;

    // reset held with the inputs moving
    repeat (RESET_CYCLES) begin
      @(negedge word_clk);
      drive_random();
    end

    // release, then one look a cycle just ahead of the rising edge
    @(negedge word_clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge word_clk);
      drive_random();
      #1;
      unknown += count_unknown(outputs);
    end

    $display("unknown_outputs = %0d", unknown);
    $display("cycles_checked = %0d", cycles);
    $finish;
  end

endmodule
