import re

import numpy as np
import pytest

from benches.blocks.deser_word import (
    FIRST_EDGE, OUTPUTS, PERIOD, CheckError, check, load_timing, read_waves, sent_bits, stimulus,
)

VDD = 0.7
TDI = 15e-12
LATENCY = 2056e-12
I_CHANGE = -620e-12
Q_CHANGE = -540e-12
TCQ_IB = 20e-12
TCQ_I = 25e-12
STEP = 1e-12
STOP = 16.6e-9


def ramp_wave(time, changes, values, start=0.0):
    """Signal that steps to values[k] at changes[k] with 10 ps ramps."""
    points_t, points_v = [0.0], [start]
    previous = start
    for change, value in zip(changes, values):
        points_t += [change - 5e-12, change + 5e-12]
        points_v += [previous, value]
        previous = value
    points_t.append(time[-1])
    points_v.append(previous)
    return np.interp(time, points_t, points_v)


def clock_wave(time, first_rise, period):
    rises = np.arange(first_rise - 20 * period, time[-1] + period, period)
    changes = np.sort(np.concatenate([rises, rises + period / 2]))
    values = [VDD if change in set(rises) else 0.0 for change in changes]
    return ramp_wave(time, changes, values)


def synthetic(n0=5, q_shift=0, swap=False, flips=(), late=None):
    """Waveforms of a deserialiser that works as intended, with optional faults."""
    sent = sent_bits()
    time = np.arange(0.0, STOP, STEP)
    first_word = FIRST_EDGE + TDI + n0 * PERIOD + LATENCY
    word_times = first_word + 8 * PERIOD * np.arange(-2, 12)
    waves = {"time": time}
    waves["word_clk"] = clock_wave(time, first_word, 8 * PERIOD)
    waves["dck_ib"] = clock_wave(time, first_word + I_CHANGE - TCQ_IB, PERIOD)
    waves["dck_i"] = clock_wave(time, first_word + Q_CHANGE - TCQ_I, PERIOD)
    late = late or {}
    for index, name in enumerate(OUTPUTS):
        changes, values = [], []
        for word, word_time in zip(range(-2, 12), word_times):
            edge = n0 + 8 * word
            if index < 16:
                k = index // 2
                odd = index % 2
                if swap:
                    odd = 1 - odd
                bits = sent.q_bits if odd else sent.i_bits
                slot = edge + k - (q_shift if odd else 0)
                offset = Q_CHANGE if index % 2 else I_CHANGE
            else:
                bits = sent.e_bits
                slot = edge + index - 16
                offset = I_CHANGE
            bit = bits[slot] if 0 <= slot < len(bits) else 0
            if (word, name) in flips:
                bit = 1 - bit
            changes.append(word_time + offset + late.get((word, name), 0.0))
            values.append(VDD * bit)
        waves[name] = ramp_wave(time, changes, values)
    return waves, sent


def test_clean_words_have_known_figures():
    waves, sent = synthetic()
    verdict = check(waves, sent, VDD, TDI)
    assert verdict.word_errors == 0 and verdict.bit_errors == 0
    assert verdict.words == 11
    assert verdict.bits == 11 * 24
    assert verdict.latency == pytest.approx(LATENCY, abs=1e-12)
    assert verdict.setup == pytest.approx(-Q_CHANGE, abs=1e-12)
    assert verdict.hold == pytest.approx(8 * PERIOD + I_CHANGE, abs=1e-12)
    assert verdict.tcq_min == pytest.approx(TCQ_IB, abs=1e-12)
    assert verdict.tcq_max == pytest.approx(TCQ_I, abs=1e-12)


def test_q_one_ui_late_fails_every_word():
    waves, sent = synthetic(q_shift=1)
    verdict = check(waves, sent, VDD, TDI)
    assert verdict.word_errors == verdict.words


def test_swapped_i_and_q_fail():
    waves, sent = synthetic(swap=True)
    verdict = check(waves, sent, VDD, TDI)
    assert verdict.word_errors >= verdict.words - 1
    assert verdict.bit_errors > verdict.words


@pytest.mark.parametrize("word, name", [(0, "d5"), (10, "e7")])
def test_one_flipped_bit_is_one_error(word, name):
    waves, sent = synthetic(flips={(word, name)})
    verdict = check(waves, sent, VDD, TDI)
    assert verdict.word_errors == 1
    assert verdict.bit_errors == 1


@pytest.mark.parametrize("first, second", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_setup_is_the_latest_change(first, second):
    late = {(3, "d3"): first, (3, "d12"): second}
    waves, sent = synthetic(late=late)
    verdict = check(waves, sent, VDD, TDI)
    # d3 is a Q output, d12 an I output that normally changes 80 ps earlier
    expected = min(-Q_CHANGE - first, -I_CHANGE - second)
    assert verdict.setup == pytest.approx(expected, abs=1e-12)


def test_missing_output_fails():
    waves, sent = synthetic()
    del waves["e3"]
    with pytest.raises(CheckError):
        check(waves, sent, VDD, TDI)


def test_stopped_word_clock_fails():
    waves, sent = synthetic()
    waves["word_clk"] = np.zeros_like(waves["time"])
    with pytest.raises(CheckError):
        check(waves, sent, VDD, TDI)


@pytest.mark.parametrize("text", [
    None,                                          # absent
    "time v(word_clk)\n0 0.1\n1e-12 oops\n",       # garbled number
    "time v(word_clk) v(d0)\n0 0.1\n",             # one row short of a table
])
def test_garbled_and_missing_tables_fail(tmp_path, text):
    table = tmp_path / "waves.dat"
    if text is not None:
        table.write_text(text)
    with pytest.raises(CheckError):
        read_waves(table)


def test_stimulus_follows_the_slicer_timing():
    sent = sent_bits()
    text = stimulus(sent)
    sources = {}
    for name, body, shift in re.findall(r"^(v\w+) \w+ 0 pwl\((.*?)\) td=\{(\w+)\}", text, re.S | re.M):
        numbers = re.findall(r"([0-9.]+)p (\{vdd\}|0)", body)
        sources[name] = (shift, [(float(t), value) for t, value in numbers])
    assert sources["vdi"][0] == "tdi" and sources["vde"][0] == "tdi" and sources["vdq"][0] == "tdib"

    for name, bits, first in (("vdi", sent.i_bits, 100.0), ("vdq", sent.q_bits, 180.0), ("vde", sent.e_bits, 100.0)):
        points = sources[name][1]
        level = 0
        for start, stop in zip(points[0::2], points[1::2]):
            centre = (start[0] + stop[0]) / 2
            assert stop[0] - start[0] == pytest.approx(10.0)
            edge = round((centre - first - 32.5) / 160.0)
            assert centre - first - 160.0 * edge in (pytest.approx(20.0), pytest.approx(45.0))
            level = 1 if stop[1] == "{vdd}" else 0
            assert bits[edge] == level
            assert bits[edge - 1] != level


IB_FIRST = 3.0e-9


def load_waves(setups_i=(130e-12,), holds_i=(25e-12,), setup_q=120e-12, hold_q=30e-12):
    """dck_ib rising at IB_FIRST + k*PERIOD, dck_i half a period later; one ld_i and one ld_q pulse a word."""
    time = np.arange(0.0, STOP, STEP)
    waves = {"time": time}
    waves["dck_ib"] = clock_wave(time, IB_FIRST, PERIOD)
    waves["dck_i"] = clock_wave(time, IB_FIRST + PERIOD / 2, PERIOD)
    loads_i = IB_FIRST + 8 * PERIOD * np.arange(1, 1 + len(setups_i))
    changes, values = [], []
    for edge, setup, hold in zip(loads_i, setups_i, holds_i):
        changes += [edge - setup, edge + hold]
        values += [VDD, 0.0]
    waves["ld_i"] = ramp_wave(time, changes, values)
    changes, values = [], []
    for edge in loads_i + PERIOD / 2:
        changes += [edge - setup_q, edge + hold_q]
        values += [VDD, 0.0]
    waves["ld_q"] = ramp_wave(time, changes, values)
    return waves


def test_load_timing_known_answer():
    timing = load_timing(load_waves(), VDD)
    assert timing.setup_i == pytest.approx(130e-12, abs=1e-12)
    assert timing.hold_i == pytest.approx(25e-12, abs=1e-12)
    assert timing.setup_q == pytest.approx(120e-12, abs=1e-12)
    assert timing.hold_q == pytest.approx(30e-12, abs=1e-12)
    assert timing.loads == 1


@pytest.mark.parametrize("setups, holds", [
    ((140e-12, 110e-12), (20e-12, 35e-12)),
    ((110e-12, 140e-12), (35e-12, 20e-12)),
])
def test_load_timing_takes_the_worst_load(setups, holds):
    timing = load_timing(load_waves(setups_i=setups, holds_i=holds), VDD)
    assert timing.setup_i == pytest.approx(110e-12, abs=1e-12)
    assert timing.hold_i == pytest.approx(20e-12, abs=1e-12)
    assert timing.loads == 2


def test_late_load_window_reads_short_setup_and_long_hold():
    # the old placement: ld_i rises 55 ps before the loading edge and falls 105 ps after it
    timing = load_timing(load_waves(setups_i=(55e-12,), holds_i=(105e-12,)), VDD)
    assert timing.setup_i == pytest.approx(55e-12, abs=1e-12)
    assert timing.hold_i == pytest.approx(105e-12, abs=1e-12)


@pytest.mark.parametrize("setup, hold", [(200e-12, 25e-12), (20e-12, -10e-12)])
def test_load_window_on_two_or_no_edges_fails(setup, hold):
    with pytest.raises(CheckError):
        load_timing(load_waves(setups_i=(setup,), holds_i=(hold,)), VDD)


def test_missing_load_trace_fails():
    waves = load_waves()
    del waves["ld_q"]
    with pytest.raises(CheckError):
        load_timing(waves, VDD)


def test_no_load_after_settling_fails():
    waves = load_waves()
    waves["ld_i"] = np.zeros_like(waves["time"])
    with pytest.raises(CheckError):
        load_timing(waves, VDD)
