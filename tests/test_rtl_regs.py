import re

from benches import logic_reset

# rx_ctrl with random lane words; the body under test is pasted in at BODY
REGS_TB = r"""
`timescale 1ns / 1ps

module regs_tb;

  `include "rx_ctrl_dut.svh"

  integer      seed = 3;
  int          failures = 0;

  always @(negedge word_clk) begin
    data = 16'($random(seed));
    err = 8'($random(seed));
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge word_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic expect_register(input logic [3:0] address, input logic [7:0] value,
                                 input logic [7:0] mask, input string what);
    reg_addr = address;
    #1;
    if ((reg_rdata & mask) !== (value & mask)) begin
      $display("fail %s: register %0d reads %h, not %h", what, address, reg_rdata, value);
      failures++;
    end
  endtask

  task automatic expect_value(input logic [7:0] actual, input logic [7:0] value,
                              input string what);
    if (actual !== value) begin
      $display("fail %s: %h, not %h", what, actual, value);
      failures++;
    end
  endtask

  initial begin
    repeat (3) @(negedge word_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge word_clk);
    // BODY
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
"""


def run_body(tmp_path, body):
    testbench = tmp_path / "regs_tb.sv"
    testbench.write_text(REGS_TB.replace("// BODY", body))
    sources = logic_reset.rtl_sources(logic_reset.ROOT / "rtl") + [testbench]
    text = logic_reset.simulate(sources, "regs_tb", tmp_path)
    failures = re.findall(r"^fail .*$", text, re.MULTILINE)
    total = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    assert total, text
    return failures


def test_reset_values(tmp_path):
    body = """
    expect_register(4'd15, 8'h5A, 8'hFF, "id");
    expect_register(4'd0, 8'h04, 8'hFF, "control: lms_run set");
    expect_register(4'd12, 8'h05, 8'hFF, "lms_shift");
    expect_register(4'd2, 8'h10, 8'hFF, "pole 0, mix 4");
    expect_register(4'd3, 8'h00, 8'hFF, "tap");
    expect_register(4'd7, 8'h00, 8'hFF, "margin");
    expect_register(4'd1, 8'h40, 8'h5F, "status: busy, nothing done");
    expect_value(cal_en, 1'b1, "calibration running");
    """
    assert run_body(tmp_path, body) == []


def test_override_codes(tmp_path):
    body = """
    write_register(4'd2, 8'b000_110_10);
    write_register(4'd3, 8'h25);
    write_register(4'd4, 8'h21);
    write_register(4'd5, 8'h07);
    write_register(4'd6, 8'h3F);
    write_register(4'd7, 8'hC5);
    // stored, not yet in use
    expect_value(ctle_mix, 3'd4, "mix before override");
    write_register(4'd0, 8'h06);
    expect_value(ctle_pole, 2'd2, "pole");
    expect_value(ctle_mix, 3'd6, "mix");
    expect_value(dfe_tap, 6'h25, "tap");
    expect_value(trim_i, 6'h21, "trim_i");
    expect_value(trim_q, 6'h07, "trim_q");
    expect_value(trim_e, 6'h3F, "trim_e");
    expect_value(margin, 8'hC5, "margin");
    expect_value(cal_en, 1'b0, "cal_en under override");
    expect_register(4'd2, 8'h1A, 8'hFF, "ctle read back");
    expect_register(4'd3, 8'h25, 8'hFF, "tap read back");
    expect_register(4'd4, 8'h21, 8'hFF, "trim_i read back");
    expect_register(4'd6, 8'h3F, 8'hFF, "trim_e read back");
    expect_register(4'd7, 8'hC5, 8'hFF, "margin read back");
    expect_register(4'd0, 8'h06, 8'hFF, "control read back");
    // training holds under override and goes on after it
    repeat (300) @(negedge word_clk);
    expect_register(4'd1, 8'h40, 8'h5F, "still busy");
    write_register(4'd0, 8'h04);
    expect_value(ctle_mix, 3'd4, "mix back to training");
    expect_value(cal_en, 1'b1, "calibration resumes");
    expect_register(4'd2, 8'h10, 8'hFF, "codes in use read back");
    """
    assert run_body(tmp_path, body) == []


def test_read_only_registers_ignore_writes(tmp_path):
    body = """
    for (int address = 8; address < 16; address++)
      if (address != 12)
        write_register(4'(address), 8'hA5);
    write_register(4'd1, 8'hFF);
    expect_register(4'd15, 8'h5A, 8'hFF, "id");
    expect_register(4'd10, 8'h00, 8'hFF, "scan_margin");
    expect_register(4'd11, 8'h00, 8'hFF, "scan_code");
    expect_register(4'd1, 8'h40, 8'h5F, "status");
    write_register(4'd12, 8'hF9);
    expect_register(4'd12, 8'h09, 8'hFF, "lms_shift keeps four bits");
    """
    assert run_body(tmp_path, body) == []


def test_start_restarts_and_clears(tmp_path):
    # random data counts PRBS errors; prbs_clear and start are single pulses
    body = """
    write_register(4'd0, 8'h06);
    repeat (20) @(negedge word_clk);
    reg_addr = 4'd8;
    #1;
    if (reg_rdata == 8'd0) begin
      $display("fail: no PRBS errors on random data");
      failures++;
    end
    write_register(4'd0, 8'h0E);
    @(negedge word_clk);
    expect_register(4'd8, 8'h00, 8'hFF, "PRBS count cleared");
    expect_register(4'd0, 8'h06, 8'hFF, "prbs_clear reads back clear");
    write_register(4'd0, 8'h02);
    expect_register(4'd0, 8'h02, 8'hFF, "lms_run cleared");
    write_register(4'd0, 8'h05);
    @(negedge word_clk);
    expect_register(4'd0, 8'h04, 8'hFF, "start reads back clear");
    expect_value(cal_en, 1'b1, "calibration after start");
    expect_register(4'd1, 8'h40, 8'h5F, "busy after start");
    expect_register(4'd13, 8'h00, 8'hF8, "calibration words from the start");
    """
    assert run_body(tmp_path, body) == []
