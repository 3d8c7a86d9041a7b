import re

from benches import logic_reset

# A behavioural lane around rx_ctrl: PRBS7 through a two-cursor channel per CTLE code, the
# one-tap DFE, slicers with offsets, trims and noise, and slicer E at the margin code. The
# word that a clock edge samples is formed from the codes of the edge before, so the word
# after a code change is exactly the one the controller must ignore.
LANE_TB = r"""
`timescale 1ns / 1ps

module lane_tb;

  localparam real TRIM_MV   = 2.8;
  localparam real TAP_MV    = 3.1;
  localparam real MARGIN_MV = 2.0;

  `include "rx_ctrl_dut.svh"

  // lane voltages in units of 10 uV
  int     main_level [32];
  int     post_level [32];
  int     noise_table [8192 + 16];
  logic [15:0] prbs_table [127];
  logic   prbs_sequence [127];
  int     prbs_position;
  logic [16:0] sent_bits;
  real    offset_i, offset_q, offset_e, offset_mix_mv, noise_mv;
  integer chatter, stuck_i, stuck_e, seed, words, glitch;
  int     noise_index;
  logic [6:0] prbs;
  logic   last_sent, last_decided;
  logic [7:0] margin_before;
  int     index, v, tap, threshold_i, threshold_q, threshold_e, shift;
  int     main, post, tap_lsb, trim_lsb, margin_lsb, level_i, level_q, level_e, level_mix, band;
  logic   sent, decided, live, chatter_now, stuck_now, stuck_e_now, glitch_now;

  function automatic int sign_magnitude(input logic [7:0] code, input int bits);
    int magnitude;
    magnitude = bits == 8 ? int'(code[6:0]) : int'(code[4:0]);
    sign_magnitude = code[bits - 1] ? -magnitude : magnitude;
  endfunction

  function automatic int level(input real mv);
    level = int'(mv * 100.0);
  endfunction

  // one word from the codes in use; the levels in 10 uV are set with the lane
  always @(negedge word_clk) begin
    index = ctle_pole * 8 + ctle_mix;
    live = !cal_en;
    main = live ? main_level[index] : 0;
    post = live ? post_level[index] : 0;
    tap = live ? sign_magnitude({2'b0, dfe_tap}, 6) * tap_lsb : 0;
    shift = level_mix * ctle_mix;
    threshold_i = level_i + shift + sign_magnitude({2'b0, trim_i}, 6) * trim_lsb;
    threshold_q = level_q - shift + sign_magnitude({2'b0, trim_q}, 6) * trim_lsb;
    threshold_e = level_e + shift + sign_magnitude({2'b0, trim_e}, 6) * trim_lsb
                + sign_magnitude(margin, 8) * margin_lsb;
    chatter_now = cal_en && (chatter == 1 || (chatter == 2 && threshold_i > -band && threshold_i < band));
    stuck_now = stuck_i != 0 && live;
    stuck_e_now = stuck_e != 0 && live;
    // a false miss on the word after a margin step
    glitch_now = glitch != 0 && margin != margin_before;
    // bit 0 is the last bit sent before this word, bit n + 1 the bit of sample n
    sent_bits = {prbs_table[prbs_position], last_sent};
    for (int k = 0; k < 8; k++) begin
      // I sample and slicer E
      v = noise_table[noise_index + 2 * k + 1] + (sent_bits[2 * k + 1] ? main : -main)
        + (sent_bits[2 * k] ? post : -post) - (last_decided ? tap : -tap);
      decided = chatter_now ? k % 2 == 0 : stuck_now ? stuck_i == 2 : v > threshold_i;
      data[2 * k] = decided;
      err[k] = (stuck_e_now ? stuck_e == 2 : v > threshold_e) && !(glitch_now && decided);
      last_decided = decided;

      // Q sample
      v = noise_table[noise_index + 2 * k + 2] + (sent_bits[2 * k + 2] ? main : -main)
        + (sent_bits[2 * k + 1] ? post : -post) - (last_decided ? tap : -tap);
      decided = v > threshold_q;
      data[2 * k + 1] = decided;
      last_decided = decided;
    end
    last_sent = sent_bits[16];
    prbs_position = (prbs_position + 16) % 127;
    noise_index = (noise_index + 16) & 8191;
    margin_before = margin;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge word_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic report_register(input string name, input logic [3:0] address, input int bytes);
    int value;
    value = 0;
    for (int n = bytes - 1; n >= 0; n--) begin
      reg_addr = address + 4'(n);
      #0.1;
      value = value * 256 + reg_rdata;
    end
    $display("%s = %0d", name, value);
  endtask

  initial begin
    int done_word, prbs_words;
    // SETUP
    for (int n = 0; n < 8192; n++)
      noise_table[n] = int'(noise_mv * 100.0 * $dist_normal(seed, 0, 1000) / 1000.0);
    // the table runs on by one word, so a word reads its 16 samples without wrapping
    for (int n = 0; n < 16; n++)
      noise_table[8192 + n] = noise_table[n];
    tap_lsb = level(TAP_MV);
    trim_lsb = level(TRIM_MV);
    margin_lsb = level(MARGIN_MV);
    level_i = level(offset_i);
    level_q = level(offset_q);
    level_e = level(offset_e);
    level_mix = level(offset_mix_mv);
    band = level(2.0);
    noise_index = 0;
    // PRBS7 from 7'h7F, one period of 16-bit words from each starting bit
    prbs = 7'h7F;
    for (int n = 0; n < 127; n++) begin
      sent = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], sent};
      prbs_sequence[n] = sent;
    end
    for (int n = 0; n < 127; n++) begin
      for (int m = 0; m < 16; m++)
        sent_bits[m] = prbs_sequence[(n + m) % 127];
      prbs_table[n] = sent_bits[15:0];
    end
    prbs_position = 0;
    last_sent = 1'b0;
    last_decided = 1'b0;
    margin_before = 8'd0;
    repeat (4) @(negedge word_clk);
    rst_n = 1'b1;

    done_word = -1;
    for (int word = 0; word < words; word++) begin
      @(posedge word_clk);
      if (train_done && done_word < 0) begin
        done_word = word;
        break;
      end
    end
    $display("done_word = %0d", done_word);
    @(negedge word_clk);
    $display("cal_fail = %0d", cal_fail);
    $display("scan_fail = %0d", scan_fail);
    report_register("status", 4'd1, 1);
    $display("pole = %0d", ctle_pole);
    $display("mix = %0d", ctle_mix);
    $display("tap = %0d", int'(sign_magnitude({2'b0, dfe_tap}, 6)));
    $display("margin = %0d", int'(sign_magnitude(margin, 8)));
    $display("trim_i = %0d", int'(sign_magnitude({2'b0, trim_i}, 6)));
    $display("trim_q = %0d", int'(sign_magnitude({2'b0, trim_q}, 6)));
    $display("trim_e = %0d", int'(sign_magnitude({2'b0, trim_e}, 6)));
    report_register("scan_margin", 4'd10, 1);
    report_register("scan_code", 4'd11, 1);
    report_register("cal_words", 4'd13, 2);

    // PRBS7 after training
    write_register(4'd0, 8'h0C);
    prbs_words = 256;
    repeat (prbs_words) @(negedge word_clk);
    $display("prbs_lock = %0d", prbs_lock);
    report_register("prbs_count", 4'd8, 2);
    $finish;
  end

endmodule
"""

TRIM_MV = 2.8
TAP_MV = 3.1
MARGIN_MV = 2.0


def sv_real(value):
    return f"{float(value):.6f}"


def run_lane(tmp_path, main_mv, post_mv, offsets=(0.0, 0.0, 0.0), offset_mix_mv=0.0,
             noise_mv=0.9, chatter=0, stuck_i=0, stuck_e=0, glitch=False, words=120000,
             seed=7):
    lines = []
    for index in range(32):
        lines.append(f"main_level[{index}] = {round(main_mv[index] * 100)};")
        lines.append(f"post_level[{index}] = {round(post_mv[index] * 100)};")
    lines += [f"offset_i = {sv_real(offsets[0])};", f"offset_q = {sv_real(offsets[1])};",
              f"offset_e = {sv_real(offsets[2])};", f"offset_mix_mv = {sv_real(offset_mix_mv)};",
              f"noise_mv = {sv_real(noise_mv)};", f"chatter = {chatter};",
              f"stuck_i = {stuck_i};", f"stuck_e = {stuck_e};", f"glitch = {int(glitch)};",
              f"seed = {seed};", f"words = {words};"]
    testbench = tmp_path / "lane_tb.sv"
    testbench.write_text(LANE_TB.replace("// SETUP", "\n    ".join(lines)))
    sources = logic_reset.rtl_sources(logic_reset.ROOT / "rtl") + [testbench]
    text = logic_reset.simulate(sources, "lane_tb", tmp_path)
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


def eye_table(best, best_main=110.0, other_main=80.0, post=20.0):
    """Main cursor per code, largest at best and falling away from it."""
    main = [other_main - 1.5 * abs(index - best) for index in range(32)]
    main[best] = best_main
    return main, [post] * 32


def residual_lsb(offset_mv, trim):
    return abs(offset_mv + trim * TRIM_MV) / TRIM_MV


def test_whole_training(tmp_path):
    # a data level of 150 mV is margin code 75, past the old end code of 63
    main, post = eye_table(best=13, best_main=150.0)
    offsets = (7.3, -12.0, 20.0)
    result = run_lane(tmp_path, main, post, offsets=offsets)
    assert result["done_word"] > 0
    assert result["cal_fail"] == 0 and result["scan_fail"] == 0
    # status: train_done, cal_done, scan_done; not busy
    assert result["status"] & 0b1011111 == 0b0001011
    assert result["scan_code"] == (13 >> 3) | ((13 & 7) << 2)
    assert (result["pole"], result["mix"]) == (1, 5)
    # opening of 2 x 150 mV in 2 mV steps, less the noise tails
    assert 144 <= result["scan_margin"] <= 150
    assert abs(result["tap"] - 20.0 / TAP_MV) <= 1.0
    assert abs(result["margin"] - 150.0 / MARGIN_MV) <= 1.5
    for offset, name in zip(offsets, ["trim_i", "trim_q", "trim_e"]):
        assert residual_lsb(offset, result[name]) <= 1.0
    assert 110 <= result["cal_words"] <= 140
    assert result["prbs_lock"] == 1 and result["prbs_count"] == 0


def test_glitch_and_offset_following_mix(tmp_path):
    # a false miss on every word after a margin step would halve the openings
    main, post = eye_table(best=6)
    slope = 3.0
    result = run_lane(tmp_path, main, post, offsets=(1.0, -2.0, 4.0), offset_mix_mv=slope,
                      glitch=True)
    assert result["scan_code"] == 6 << 2
    assert 105 <= result["scan_margin"] <= 110
    # trims found again at the picked code, where the offsets have moved by 18 mV
    assert residual_lsb(1.0 + slope * 6, result["trim_i"]) <= 1.0
    assert residual_lsb(-2.0 - slope * 6, result["trim_q"]) <= 1.0
    assert residual_lsb(4.0 + slope * 6, result["trim_e"]) <= 1.0


def test_offset_beyond_trim_range_fails(tmp_path):
    main, post = eye_table(best=3)
    result = run_lane(tmp_path, main, post, offsets=(100.0, 0.0, 0.0), words=2000)
    assert result["cal_fail"] == 1
    assert result["done_word"] < 300
    assert result["status"] & 0b111 == 0b101
    assert result["trim_i"] == -31
    assert (result["pole"], result["mix"], result["tap"], result["margin"]) == (0, 4, 0, 0)


def test_chattering_slicer_times_out(tmp_path):
    main, post = eye_table(best=3)
    result = run_lane(tmp_path, main, post, chatter=1, words=6000)
    assert result["cal_fail"] == 1
    assert result["cal_words"] == 4096
    assert 4096 <= result["done_word"] <= 4105


def test_chattering_slicer_strands_no_other_trim(tmp_path):
    # slicer I's null at trim +16, where it chatters; Q and E finish on their own counts
    main, post = eye_table(best=3)
    offsets = (-16 * TRIM_MV, -12.0, 20.0)
    result = run_lane(tmp_path, main, post, offsets=offsets, chatter=2, words=6000)
    assert result["cal_fail"] == 1
    assert result["cal_words"] == 4096
    assert result["trim_i"] == 0
    assert residual_lsb(offsets[1], result["trim_q"]) <= 1.0 and result["trim_q"] != 0
    assert residual_lsb(offsets[2], result["trim_e"]) <= 1.0 and result["trim_e"] != 0
    assert (result["pole"], result["mix"], result["tap"], result["margin"]) == (0, 4, 0, 0)


# The stuck cases hold a slicer only while cal_en is clear, as a lane stuck behind the
# CTLE would, so that calibration passes and the scan meets the fault.
def test_stuck_data_slicer_fails_scan(tmp_path):
    main, post = eye_table(best=3)
    result = run_lane(tmp_path, main, post, stuck_i=1)
    assert result["cal_fail"] == 0 and result["scan_fail"] == 1
    # status: train_done, cal_done, scan_done, scan_fail
    assert result["status"] & 0b1011111 == 0b0011011
    assert (result["pole"], result["mix"], result["tap"], result["margin"]) == (0, 4, 0, 0)
    # every code times out on its first step
    assert result["done_word"] < 32 * (64 + 1024 + 260) + 200


def test_stuck_error_slicer_fails_scan(tmp_path):
    # E stuck at 1 never misses going up but misses at once going down, so no code is valid
    main, post = eye_table(best=3)
    result = run_lane(tmp_path, main, post, stuck_e=2)
    assert result["cal_fail"] == 0 and result["scan_fail"] == 1
    assert result["status"] & 0b1011111 == 0b0011011
    assert (result["pole"], result["mix"], result["tap"], result["margin"]) == (0, 4, 0, 0)
    assert result["scan_margin"] == 0 and result["scan_code"] == 0
    assert result["done_word"] > 0


def test_stuck_error_slicer_at_zero_fails_scan(tmp_path):
    main, post = eye_table(best=3)
    result = run_lane(tmp_path, main, post, stuck_e=1)
    assert result["cal_fail"] == 0 and result["scan_fail"] == 1
    assert (result["pole"], result["mix"], result["tap"], result["margin"]) == (0, 4, 0, 0)
