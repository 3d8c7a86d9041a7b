import re

from benches import logic_reset

# margin_scan alone against a lane of fixed eye edges per code: a one misses above its
# code's upper edge and a zero misses below its lower edge. Calibration answers at once, and
# quiet drops for the two words after a margin change, as rx_ctrl's registered word does.
SCAN_TB = r"""
`timescale 1ns / 1ps

module scan_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic              hold = 1'b0;
  logic              quiet = 1'b1;
  logic [7:0]        samples_i = 8'd0;
  logic [7:0]        err = 8'd0;
  logic              lms_run = 1'b1;
  logic              cal_active = 1'b0;
  logic              cal_fail = 1'b0;
  logic              cal_start;
  logic              lms_clear;
  logic              lms_adapt;
  logic              stepping;
  logic signed [7:0] step_margin;
  logic [1:0]        pole;
  logic [2:0]        mix;
  logic              train_done;
  logic              scan_done;
  logic              scan_fail;
  logic              busy;
  logic [7:0]        scan_margin;
  logic [4:0]        scan_code;

  logic signed [7:0] margin_last [2];
  int   upper_edge [32];
  int   lower_edge [32];
  int   ones_every, words, seed, word, done_word, index, code_words_max;

  margin_scan dut (.*);

  always #5 clk = ~clk;

  // lane word and calibration handshake
  always @(negedge clk) begin
    index = pole * 8 + mix;
    if (ones_every == 0)
      samples_i = 8'($random(seed));
    else
      samples_i = word % ones_every == 0 ? 8'h01 : 8'h00;
    for (int k = 0; k < 8; k++)
      err[k] = samples_i[k] ? step_margin < upper_edge[index] : step_margin <= lower_edge[index];
    cal_active = cal_start || (cal_active && $random(seed) % 4 != 0);
    quiet = step_margin == margin_last[0] && margin_last[0] == margin_last[1];
    margin_last[1] = margin_last[0];
    margin_last[0] = step_margin;
  end

  initial begin
    // SETUP
    done_word = -1;
    code_words_max = 0;
    margin_last = '{8'sd0, 8'sd0};
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (word = 0; word < words; word++) begin
      @(posedge clk);
      if (dut.code_words > code_words_max)
        code_words_max = dut.code_words;
      if (train_done) begin
        done_word = word;
        break;
      end
    end
    $display("done_word = %0d", done_word);
    $display("code_words_max = %0d", code_words_max);
    $display("scan_fail = %0d", scan_fail);
    $display("scan_margin = %0d", scan_margin);
    $display("scan_code = %0d", scan_code);
    $display("pole = %0d", pole);
    $display("mix = %0d", mix);
    $finish;
  end

endmodule
"""


def run_scan(tmp_path, upper, lower, ones_every=0, words=200000):
    lines = [f"upper_edge[{index}] = {upper[index]}; lower_edge[{index}] = {lower[index]};"
             for index in range(32)]
    lines += [f"ones_every = {ones_every};", f"words = {words};", "seed = 9;"]
    testbench = tmp_path / "scan_tb.sv"
    testbench.write_text(SCAN_TB.replace("// SETUP", "\n    ".join(lines)))
    text = logic_reset.simulate([logic_reset.ROOT / "rtl" / "margin_scan.sv", testbench],
                                "scan_tb", tmp_path)
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text,
                                                           re.MULTILINE)}


def test_largest_opening_first_of_ties(tmp_path):
    upper = [20 + index % 5 for index in range(32)]
    lower = [-20] * 32
    # 30 + 25 at codes 9 and 22, less elsewhere; the lower-index code wins the tie
    upper[9], lower[9] = 30, -25
    upper[22], lower[22] = 25, -30
    result = run_scan(tmp_path, upper, lower)
    assert result["scan_fail"] == 0
    assert result["scan_margin"] == 55
    assert result["scan_code"] == (9 >> 3) | ((9 & 7) << 2)
    assert (result["pole"], result["mix"]) == (1, 1)


def test_end_codes_are_edges(tmp_path):
    # edges beyond the margin range end at +127 and -127; openings past 127 must still
    # rank as larger, so 150 before and 140 after lose to 254
    upper = [10] * 32
    lower = [-10] * 32
    upper[4], lower[4] = 80, -70
    upper[31], lower[31] = 200, -200
    upper[30], lower[30] = 70, -70
    result = run_scan(tmp_path, upper, lower)
    assert result["scan_fail"] == 0
    assert result["scan_margin"] == 254
    assert result["scan_code"] == 3 | (7 << 2)


def test_widest_code_within_time_out(tmp_path):
    # every code runs to both end codes: 64 + 1024 words, then 128 steps a side of 8 counted
    # words and two kept out around each change, which must stay under the 4096 words a code may use
    result = run_scan(tmp_path, [200] * 32, [-200] * 32)
    assert result["scan_fail"] == 0
    assert result["scan_margin"] == 254
    assert result["scan_code"] == 0
    assert 64 + 1024 + 2 * 128 * 9 <= result["code_words_max"] <= 64 + 1024 + 2 * 128 * 10 + 8
    assert result["code_words_max"] < 4095


def test_slow_codes_time_out(tmp_path):
    # a one every 100 words passes each step well within 256 words, but 127 steps up
    # take longer than the 4096 words a code may use
    upper = [100] * 32
    lower = [-100] * 32
    result = run_scan(tmp_path, upper, lower, ones_every=100)
    assert result["scan_fail"] == 1
    assert (result["pole"], result["mix"]) == (0, 4)
    assert 32 * 4096 <= result["done_word"] <= 32 * 4096 + 200
