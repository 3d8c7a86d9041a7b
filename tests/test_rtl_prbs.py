import re

import pytest

from benches import logic_reset
from model.prbs import prbs

# prbs7_check alone: the word list is read from a file, one word a clock
CHECK_TB = r"""
`timescale 1ns / 1ps

module check_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b1;
  logic        clear = 1'b0;
  logic [15:0] data = 16'd0;
  logic        lock;
  logic [15:0] count;
  logic [15:0] words [WORDS];
  logic [1:0]  control [WORDS];

  prbs7_check dut (.*);

  always #5 clk = ~clk;

  initial begin
    $readmemh("words.hex", words);
    $readmemh("control.hex", control);
    repeat (2) @(negedge clk);
    for (int word = 0; word < WORDS; word++) begin
      @(negedge clk);
      rst_n = 1'b1;
      data = words[word];
      {clear, enable} = {control[word][1], !control[word][0]};
    end
    @(posedge clk);
    #1;
    $display("lock = %0d", lock);
    $display("count = %0d", count);
    $finish;
  end

endmodule
"""


def words_of(bits):
    return [sum(int(bit) << n for n, bit in enumerate(bits[start:start + 16]))
            for start in range(0, len(bits) - 15, 16)]


def run_check(tmp_path, words, control=None):
    control = control or [0] * len(words)
    (tmp_path / "words.hex").write_text("".join(f"{word:04x}\n" for word in words))
    (tmp_path / "control.hex").write_text("".join(f"{value:x}\n" for value in control))
    testbench = tmp_path / "check_tb.sv"
    testbench.write_text(CHECK_TB.replace("WORDS", str(len(words))))
    text = logic_reset.simulate([logic_reset.ROOT / "rtl" / "prbs7_check.sv", testbench],
                                "check_tb", tmp_path)
    found = dict(re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE))
    return int(found["lock"]), int(found["count"])


def clean_words(count, offset=0):
    return words_of(prbs(7, 16 * count + offset)[offset:])


@pytest.mark.parametrize("offset", [0, 5, 100])
def test_clean_stream_locks_without_errors(tmp_path, offset):
    # eight periods, in every phase of the word against the sequence
    assert run_check(tmp_path, clean_words(64, offset)) == (1, 0)


def test_all_zeros_fail(tmp_path):
    lock, count = run_check(tmp_path, [0] * 40)
    assert lock == 0
    # every bit but the first seven, which have no history yet
    assert count == 40 * 16 - 7


def test_all_ones_fail(tmp_path):
    lock, count = run_check(tmp_path, [0xFFFF] * 40)
    assert lock == 0
    assert count == 40 * 16 - 7


def test_single_bit_error(tmp_path):
    words = clean_words(40)
    words[20] ^= 1 << 9
    lock, count = run_check(tmp_path, words)
    # the flipped bit and the two that use it as history
    assert count == 3
    assert lock == 1


def test_error_drops_lock(tmp_path):
    words = clean_words(40)
    words[-1] ^= 1 << 9
    # bit 9 and bit 15 of the last word; bit 16 is never sent
    assert run_check(tmp_path, words) == (0, 2)


def test_stream_going_dead(tmp_path):
    # zeros pass the recurrence once seven are in, so only the run rule counts them
    words = clean_words(20) + [0] * 4
    lock, count = run_check(tmp_path, words)
    assert lock == 0
    assert count >= 4 * 16 - 7


def test_clear_and_enable(tmp_path):
    words = [0] * 10 + clean_words(20)
    control = [0] * 10 + [2] + [0] * 19
    assert run_check(tmp_path, words, control) == (1, 0)
    # disabled, nothing counts
    assert run_check(tmp_path, [0] * 10, [1] * 10) == (0, 0)


def test_count_saturates(tmp_path):
    lock, count = run_check(tmp_path, [0] * 4200)
    assert (lock, count) == (0, 0xFFFF)
