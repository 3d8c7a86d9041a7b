import re

import pytest

from benches import logic_reset

# dfe_lms alone in a loop with a two-cursor lane; levels in units of 10 uV
LMS_TB = r"""
`timescale 1ns / 1ps

module lms_tb;

  localparam int TAP_LEVEL    = 310;
  localparam int MARGIN_LEVEL = 200;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              clear = 1'b0;
  logic              hold = 1'b0;
  logic              adapt = 1'b1;
  logic              quiet = 1'b1;
  logic [15:0]       data = 16'd0;
  logic [7:0]        err = 8'd0;
  logic [3:0]        shift = 4'd5;
  logic signed [5:0] tap;
  logic signed [7:0] margin;

  int         main_level, post_level, noise_level, words, quiet_every, seed;
  int         v, changes;
  logic [6:0] prbs = 7'h7F;
  logic       sent, last_sent = 1'b0, last_decided = 1'b0;
  logic signed [5:0] tap_before;
  logic signed [7:0] margin_before;

  dfe_lms dut (.*);

  always #5 clk = ~clk;

  always @(negedge clk) begin
    for (int n = 0; n < 16; n++) begin
      sent = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], sent};
      v = (sent ? main_level : -main_level) + (last_sent ? post_level : -post_level)
        - (last_decided ? tap * TAP_LEVEL : -tap * TAP_LEVEL)
        + noise_level * $dist_normal(seed, 0, 1000) / 1000;
      data[n] = v > 0;
      if (n % 2 == 0)
        err[n / 2] = v > margin * MARGIN_LEVEL;
      last_sent = sent;
      last_decided = data[n];
    end
  end

  initial begin
    // SETUP
    changes = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int word = 0; word < words; word++) begin
      @(negedge clk);
      tap_before = tap;
      margin_before = margin;
      quiet = quiet_every == 0 || word % quiet_every == 0;
      @(posedge clk);
      #1;
      if (word >= words / 2 && (tap != tap_before || margin != margin_before))
        changes++;
    end
    $display("tap = %0d", tap);
    $display("margin = %0d", margin);
    $display("changes = %0d", changes);
    $finish;
  end

endmodule
"""


def run_lms(tmp_path, main_mv, post_mv, noise_mv=0.9, words=3000, shift=5, quiet_every=0,
            adapt=True):
    setup = "\n    ".join([
        f"main_level = {round(main_mv * 100)};", f"post_level = {round(post_mv * 100)};",
        f"noise_level = {round(noise_mv * 100)};", f"words = {words};", "seed = 5;",
        f"shift = 4'd{shift};", f"quiet_every = {quiet_every};", f"adapt = 1'b{int(adapt)};"])
    testbench = tmp_path / "lms_tb.sv"
    testbench.write_text(LMS_TB.replace("// SETUP", setup))
    text = logic_reset.simulate([logic_reset.ROOT / "rtl" / "dfe_lms.sv", testbench],
                                "lms_tb", tmp_path)
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text,
                                                           re.MULTILINE)}


@pytest.mark.parametrize("post_mv", [20.0, -15.0])
def test_tap_cancels_post_cursor(tmp_path, post_mv):
    result = run_lms(tmp_path, 100.0, post_mv)
    assert abs(result["tap"] - post_mv / 3.1) <= 1.0
    # margin at the level of the ones
    assert abs(result["margin"] - 100.0 / 2.0) <= 1.0


def test_margin_beyond_six_bits(tmp_path):
    # 200 mV of ones is code 100, past the old end code of 63
    assert abs(run_lms(tmp_path, 200.0, 20.0)["margin"] - 200.0 / 2.0) <= 1.0


def test_codes_settle(tmp_path):
    # at the reset shift of 5 the adapted codes step about once in ten words
    result = run_lms(tmp_path, 100.0, 20.0)
    assert result["changes"] < 200
    dithering = run_lms(tmp_path, 100.0, 20.0, shift=0)
    assert dithering["changes"] > 2 * result["changes"]


def test_codes_saturate(tmp_path):
    assert run_lms(tmp_path, 140.0, 130.0, words=4000)["tap"] == 31
    assert run_lms(tmp_path, 140.0, -130.0, words=4000)["tap"] == -31
    assert run_lms(tmp_path, 300.0, 0.0, words=4000)["margin"] == 127


def test_no_adaptation_when_off_or_not_quiet(tmp_path):
    assert run_lms(tmp_path, 100.0, 20.0, words=500, adapt=False)["margin"] == 0
    # one word in four counts: the margin climbs a quarter as fast
    slow = run_lms(tmp_path, 100.0, 20.0, words=100, quiet_every=4)
    fast = run_lms(tmp_path, 100.0, 20.0, words=100)
    assert 0 < slow["margin"] <= fast["margin"] / 3 + 1
