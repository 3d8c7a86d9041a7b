// Reset test of rx_ctrl in Icarus
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 8;
  localparam int OUTPUT_BITS  = 50;
  localparam int AFTER_DONE   = 256;
  // slicer E agrees with slicer I below this margin and is random above it
  localparam logic [6:0] EYE_MARGIN = 7'd20;

  `include "rx_ctrl_dut.svh"

  logic [OUTPUT_BITS-1:0] outputs;
  integer seed;
  integer cycles;
  integer training;
  integer unknown;
  integer checked;
  integer done_cycle;

  assign outputs = {ctle_pole, ctle_mix, dfe_tap, trim_i, trim_q, trim_e, margin, cal_en,
                    reg_rdata, train_done, cal_fail, scan_fail, prbs_lock};

  function automatic logic [7:0] i_samples(input logic [15:0] word);
    i_samples = {word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};
  endfunction

  // In the training run nothing is written, and E sees an eye of EYE_MARGIN codes, so
  // training goes through every step to its end.
  task automatic drive_random();
    data      = 16'($random(seed));
    err       = 8'($random(seed));
    reg_addr  = 4'($random(seed));
    reg_wdata = 8'($random(seed));
    reg_write = ($random(seed) & 7) == 0;
    if (training != 0) begin
      reg_write = 1'b0;
      if (margin[6:0] < EYE_MARGIN)
        err = i_samples(data);
    end
  endtask

  // The reduction XOR is unknown as soon as one bit is, so the bit loop runs only then.
  function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] value);
    count_unknown = 0;
    if (^value === 1'bx)
      for (int n = 0; n < OUTPUT_BITS; n++)
        if (value[n] !== 1'b0 && value[n] !== 1'b1)
          count_unknown++;
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 256;
    if (!$value$plusargs("training=%d", training))
      training = 0;
    unknown = 0;
    checked = 0;
    done_cycle = -1;

    // reset held with the inputs moving
    repeat (RESET_CYCLES) begin
      @(negedge word_clk);
      drive_random();
    end

    // release, then one look a cycle just ahead of the rising edge; the training run
    // stops AFTER_DONE cycles past train_done, or at its limit of cycles
    @(negedge word_clk);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge word_clk);
      drive_random();
      #1;
      unknown += count_unknown(outputs);
      checked++;
      if (training != 0 && train_done === 1'b1 && done_cycle < 0)
        done_cycle = cycle;
      if (done_cycle >= 0 && cycle == done_cycle + AFTER_DONE)
        break;
    end

    $display("unknown_outputs = %0d", unknown);
    $display("cycles_checked = %0d", checked);
    if (training != 0) begin
      $display("training_words = %0d", done_cycle);
      $display("training_failed = %0d", cal_fail !== 1'b0 || scan_fail !== 1'b0);
    end
    $finish;
  end

endmodule
