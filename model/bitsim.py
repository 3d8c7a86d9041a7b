"""Word-by-word simulation of the lane on the model, for training and long runs."""

import argparse
import sys
import time

import numpy

from model import params as lane_params
from model import pulse, stateye
from model.prbs import prbs

WORD_BITS = 16
COUNT_PRE = 4
SPAN = 127                          # cursors a sample, one PRBS7 period
NOISE_BLOCK = 4096                  # words of noise drawn at once
MAX_TABLE = 1 << 17                 # samples in one combined table
RANGES = {"pole": (0, 3), "mix": (0, 7), "tap": (-31, 31), "trim_i": (-31, 31), "trim_q": (-31, 31),
          "trim_e": (-31, 31), "margin": (-127, 127), "cal_en": (0, 1)}
PATTERNS = {"prbs7": 7, "prbs9": 9}


def check_codes(codes):
    for name, (low, high) in RANGES.items():
        if name not in codes:
            raise ValueError(f"codes: missing '{name}'")
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) or not low <= value <= high:
            raise ValueError(f"codes: {name} = {value!r} is outside {low}..{high}")


def pattern_bits(pattern):
    """One period of a named PRBS or of the bits given."""
    if isinstance(pattern, str):
        if pattern not in PATTERNS:
            raise ValueError(f"no pattern {pattern!r}; one of {', '.join(PATTERNS)} or a bit sequence")
        order = PATTERNS[pattern]
        return prbs(order, (1 << order) - 1)
    bits = numpy.asarray(pattern, dtype=numpy.uint8)
    if bits.ndim != 1 or len(bits) == 0 or numpy.any(bits > 1):
        raise ValueError("a pattern is a non-empty sequence of 0 and 1")
    return bits


def periodic_sum(cursors, symbols, count_pre):
    """sum over k of cursor[k] * symbol[n - k] for every n of a periodic pattern."""
    length = len(symbols)
    doubled = numpy.concatenate([symbols, symbols])
    result = numpy.zeros(length)
    for index, value in enumerate(cursors):
        # numpy.roll(symbols, index - count_pre), read from the doubled pattern
        shift = (index - count_pre) % length
        result += value * doubled[length - shift:2 * length - shift]
    return result


EVEN_BITS = [sum(((value >> (2 * k)) & 1) << k for k in range(4)) for value in range(256)]

# The 48 comparisons of a word: every sample after a 1 and after a 0, then
# slicer E on the even samples after a 1 and after a 0.
_SAMPLES = numpy.concatenate([numpy.arange(WORD_BITS)] * 2 + [numpy.arange(0, WORD_BITS, 2)] * 2)
_TAP_SIGNS = numpy.concatenate([-numpy.ones(WORD_BITS), numpy.ones(WORD_BITS),
                                -numpy.ones(WORD_BITS // 2), numpy.ones(WORD_BITS // 2)])
_SLICERS = numpy.zeros((len(_SAMPLES), 3))
_SLICERS[0:2 * WORD_BITS:2, 0] = 1
_SLICERS[1:2 * WORD_BITS:2, 1] = 1
_SLICERS[2 * WORD_BITS:, 2] = 1


def decide(voltage_mv, tap_mv, threshold_i, threshold_q, threshold_e, previous):
    """DFE decisions of one word with the tap from the previous decision.

    The summer output is voltage - tap when the previous bit was decided 1
    and voltage + tap when it was 0. Even samples go to slicer I, odd ones to
    slicer Q. Returns the decisions and slicer E's decisions on the even
    samples as bit masks, and the last decision.
    """
    flags = voltage_mv[_SAMPLES] + _TAP_SIGNS * tap_mv > _SLICERS @ (threshold_i, threshold_q, threshold_e)
    masks = int.from_bytes(numpy.packbits(flags, bitorder="little").tobytes(), "little")
    full = (1 << WORD_BITS) - 1
    after_one, after_zero = masks & full, masks >> WORD_BITS & full
    error_one, error_zero = masks >> 2 * WORD_BITS & 0xFF, masks >> (5 * WORD_BITS // 2) & 0xFF

    data = after_one & after_zero
    depends = after_one ^ after_zero
    if depends:
        # only the bits whose decision follows the tap need the previous one
        last = previous
        for index in range(WORD_BITS):
            bit = 1 << index
            if depends & bit and (after_one if last else after_zero) & bit:
                data |= bit
            last = data & bit

    # slicer E sees the tap of the Q decision just before each I sample
    before = (data << 1) | int(bool(previous))
    before_even = EVEN_BITS[before & 0xFF] | EVEN_BITS[before >> 8 & 0xFF] << 4
    errors = (error_one & before_even) | (error_zero & ~before_even & 0xFF)
    return data, errors, bool(data >> (WORD_BITS - 1) & 1)


_THRESHOLD_SLICER = numpy.arange(WORD_BITS) % 2


def decide_timed(voltage_mv, tap_mv, share, threshold_i, threshold_q, threshold_e, history):
    """decide() with the tap not settled at the sampling instant.

    The summer carries share of the tap on the previous decision and the
    rest still on the decision three before, which the other slicer made
    before it. history holds the last three decisions, the latest in bit 0.
    Returns the decisions, slicer E's decisions and the new history.
    """
    # tap term for (d(n-1), d(n-3)) = 11, 10, 01, 00
    weights = tap_mv * numpy.array([1.0, 2 * share - 1, 1 - 2 * share, -1.0])
    thresholds = numpy.where(_THRESHOLD_SLICER, threshold_q, threshold_i)
    flags = ((voltage_mv[:, None] - weights) > thresholds[:, None]).tolist()
    error_flags = ((voltage_mv[0::2, None] - weights) > threshold_e).tolist()

    decisions = [history >> 2 & 1, history >> 1 & 1, history & 1]
    data = errors = 0
    for index in range(WORD_BITS):
        combo = (0 if decisions[-1] else 2) + (0 if decisions[-3] else 1)
        if index % 2 == 0 and error_flags[index // 2][combo]:
            errors |= 1 << (index // 2)
        bit = flags[index][combo]
        data |= bit << index
        decisions.append(bit)
    history = decisions[-1] | decisions[-2] << 1 | decisions[-3] << 2
    return data, errors, history


class LaneSim:
    """The lane on the model, one 16-bit word a call.

    Sample n decides victim bit n at phase_s + n UI, and victim and aggressor
    patterns run on across words. Without phase_s each (pole, mix) code is
    sampled at its own eye centre with the first post-cursor cancelled, as
    stateye.centre_phase gives it. skew_s defaults to 0 (aggressor bits
    aligned with the victim's at the transmitters), and aggressor=None
    silences the aggressor. Voltages are in mV at the summer output, and the
    offsets are referred to the slicer inputs, where the trims cancel them.
    Each sample carries the tap's waveform one UI after the other slicer's
    clock crossing, and what has not moved yet follows the decision three
    back.
    """

    def __init__(self, params, *, seed=1, phase_s=None, skew_s=None, offsets_mv=None, offset_fn=None,
                 noise_rms_mv=None, victim="prbs7", aggressor="prbs9"):
        self.params = params
        self.phase_s = phase_s
        self.skew_s = 0.0 if skew_s is None else float(skew_s)
        self.offsets_mv = self._check_offsets(offsets_mv or {"i": 0.0, "q": 0.0, "e": 0.0})
        self.offset_fn = offset_fn
        self.noise_rms_mv = noise_rms_mv
        self.victim = pattern_bits(victim)
        self.aggressor = None if aggressor is None else pattern_bits(aggressor)
        self.position = 0
        # as if the pattern had been running
        self.previous = bool(self.victim[-1])
        self.history = int(self.victim[-1]) | int(self.victim[-2 % len(self.victim)]) << 1 | \
            int(self.victim[-3 % len(self.victim)]) << 2
        self.tap_share = float(params.tap_wave.at(params.ui_s))
        self.phases = {}
        self._tables = {}
        self._random = numpy.random.default_rng(seed)
        self._noise_blocks = {}
        self._noise_drawn = 0
        self._noise_row = 0
        self._checked = None

    @staticmethod
    def _check_offsets(offsets):
        if set(offsets) != {"i", "q", "e"}:
            raise ValueError("offsets_mv needs exactly the keys i, q and e")
        return {name: float(value) for name, value in offsets.items()}

    # per code

    def phase(self, pole, mix, responses=None):
        if self.phase_s is not None:
            return self.phase_s
        if (pole, mix) not in self.phases:
            self.phases[(pole, mix)] = stateye.centre_phase(self.params, pole, mix, self.skew_s, responses)
        return self.phases[(pole, mix)]

    def _table(self, pole, mix):
        """Linear part of every sample (mV) over the patterns' common period, each part wrapped by a word."""
        key = (pole, mix)
        if key not in self._tables:
            # one pair of pulse responses serves both the eye centre and the cursors
            responses = stateye.pulses(self.params, pole, mix)
            time, victim_pulse, aggressor_pulse = responses
            phase = self.phase(pole, mix, responses)
            ui = self.params.ui_s
            victim = pulse.sample(time, victim_pulse, ui, phase, COUNT_PRE, SPAN - 1 - COUNT_PRE) * 1e3
            parts = [periodic_sum(victim, 2.0 * self.victim - 1.0, COUNT_PRE)]
            if self.aggressor is not None:
                aggressor = pulse.sample(time, aggressor_pulse, ui, phase - self.skew_s, COUNT_PRE + 1,
                                         SPAN - 2 - COUNT_PRE) * 1e3
                parts.append(periodic_sum(aggressor, 2.0 * self.aggressor - 1.0, COUNT_PRE + 1))
            period = int(numpy.lcm.reduce([len(part) for part in parts]))
            if period <= MAX_TABLE:
                parts = [sum(numpy.tile(part, period // len(part)) for part in parts)]
            self._tables[key] = [(len(part), numpy.resize(part, len(part) + WORD_BITS)) for part in parts]
        return self._tables[key]

    def _linear(self, pole, mix):
        parts = self._table(pole, mix)
        length, values = parts[0]
        start = self.position % length
        result = values[start:start + WORD_BITS]
        for length, values in parts[1:]:
            start = self.position % length
            result = result + values[start:start + WORD_BITS]
        return result

    def _standard_noise(self):
        # Blocks are kept by number, so a lane set back by set_state() reads the same rows again.
        block, row = divmod(self._noise_row, NOISE_BLOCK)
        if block not in self._noise_blocks:
            if block < self._noise_drawn:
                raise RuntimeError(f"noise block {block} was dropped; a lane goes back at most one block")
            self._noise_blocks[block] = self._random.standard_normal((NOISE_BLOCK, WORD_BITS))
            self._noise_drawn += 1
            self._noise_blocks.pop(block - 2, None)
        self._noise_row += 1
        return self._noise_blocks[block][row]

    # state, for words worked out ahead

    def state(self):
        return self.position, self.previous, self.history, self._noise_row

    def set_state(self, state):
        self.position, self.previous, self.history, self._noise_row = state

    # one word

    def _check_once(self, codes):
        values = tuple(codes.get(name) for name in RANGES)
        if values != self._checked:
            check_codes(codes)
            self._checked = values

    def _thresholds(self, codes, offsets):
        """Thresholds of slicers I, Q and E in mV at these codes."""
        params = self.params
        trims = params.trim_mv_per_lsb
        return (offsets["i"] + codes["trim_i"] * trims["i"],
                offsets["q"] + codes["trim_q"] * trims["q"],
                offsets["e"] + codes["trim_e"] * trims["e"] + codes["margin"] * params.margin_mv_per_lsb)

    def word(self, codes):
        self._check_once(codes)
        params = self.params
        pole, mix = codes["pole"], codes["mix"]
        offsets = self._check_offsets(self.offset_fn(codes)) if self.offset_fn else self.offsets_mv
        noise = self.noise_rms_mv if self.noise_rms_mv is not None else params.noise_mv(pole, mix)

        voltage = noise * self._standard_noise()
        tap_mv = 0.0
        if not codes["cal_en"]:
            voltage = voltage + self._linear(pole, mix)
            tap_mv = codes["tap"] * params.tap_mv_per_lsb

        threshold_i, threshold_q, threshold_e = self._thresholds(codes, offsets)
        if self.tap_share == 1.0:
            data, errors, self.previous = decide(voltage, tap_mv, threshold_i, threshold_q, threshold_e,
                                                 self.previous)
            last = WORD_BITS - 1
            self.history = (data >> last & 1) | (data >> (last - 1) & 1) << 1 | (data >> (last - 2) & 1) << 2
        else:
            data, errors, self.history = decide_timed(voltage, tap_mv, self.tap_share, threshold_i, threshold_q,
                                                      threshold_e, self.history)
            self.previous = bool(self.history & 1)
        self.position += WORD_BITS
        return data, errors

    def ahead(self, codes, count, offsets=None):
        """count words at fixed codes, and the state before each word and after the last.

        The words are exactly those of count calls of word(). The voltages of
        all of them are worked out in one go, and only the DFE's decisions run
        bit by bit. offsets stand for offset_fn where the caller knows that
        it gives the same at these codes on every word.
        """
        if self.offset_fn is not None and offsets is None:
            states = [self.state()]
            words = []
            for _ in range(count):
                words.append(self.word(codes))
                states.append(self.state())
            return words, states

        self._check_once(codes)
        params = self.params
        pole, mix = codes["pole"], codes["mix"]
        offsets = self.offsets_mv if offsets is None else self._check_offsets(offsets)
        noise = self.noise_rms_mv if self.noise_rms_mv is not None else params.noise_mv(pole, mix)

        block, row = divmod(self._noise_row, NOISE_BLOCK)
        if row + count <= NOISE_BLOCK and block in self._noise_blocks:
            rows = self._noise_blocks[block][row:row + count]
        else:
            rows = numpy.empty((count, WORD_BITS))
            for index in range(count):
                rows[index] = self._standard_noise()
            self._noise_row -= count
        voltage = noise * rows
        tap_mv = 0.0
        if not codes["cal_en"]:
            positions = self.position + WORD_BITS * numpy.arange(count)
            linear = None
            for length, table in self._table(pole, mix):
                part = table[(positions % length)[:, None] + numpy.arange(WORD_BITS)]
                linear = part if linear is None else linear + part
            voltage = voltage + linear
            tap_mv = codes["tap"] * params.tap_mv_per_lsb

        threshold_i, threshold_q, threshold_e = self._thresholds(codes, offsets)

        # as decide_timed, over every word at once up to the decisions; with the tap settled
        # (share 1) the terms are those of decide(), and the decisions the same
        share = self.tap_share
        weights = tap_mv * numpy.array([1.0, 2 * share - 1, 1 - 2 * share, -1.0])
        thresholds = numpy.where(_THRESHOLD_SLICER, threshold_q, threshold_i)
        flags = (voltage[:, :, None] - weights) > thresholds[:, None]
        error_flags = (voltage[:, 0::2, None] - weights) > threshold_e

        # each sample's four flags as one nibble, and a pair's nibbles as one key of the pair table
        nibbles = numpy.packbits(flags, axis=-1, bitorder="little")[..., 0].astype(int)
        error_nibbles = numpy.packbits(error_flags, axis=-1, bitorder="little")[..., 0].astype(int)
        keys = (nibbles[:, 0::2] << 8 | nibbles[:, 1::2] << 4 | error_nibbles).tolist()

        table = _pair_table()
        states = [self.state()]
        words = []
        history = self.history
        for word_keys in keys:
            data = errors = 0
            for pair, key in enumerate(word_keys):
                outcome = table[history << 12 | key]
                data |= (outcome & 3) << 2 * pair
                errors |= (outcome >> 2 & 1) << pair
                history = outcome >> 3
            words.append((data, errors))
            self.history = history
            self.previous = bool(history & 1)
            self.position += WORD_BITS
            self._noise_row += 1
            states.append(self.state())
        return words, states


_pair_outcomes = []


def _pair_table():
    """Decisions on an I and a Q sample for every history and every set of comparisons.

    The key is the history (as LaneSim keeps it) << 12, then the I, Q and E
    samples' four comparisons as nibbles, bit c for decide_timed's tap term c.
    The entry holds the I and Q decisions in bits 0 and 1, slicer E's
    decision in bit 2 and the new history from bit 3.
    """
    if not _pair_outcomes:
        for key in range(1 << 15):
            history, flags_i, flags_q, flags_e = key >> 12, key >> 8 & 15, key >> 4 & 15, key & 15
            combo = (0 if history & 1 else 2) + (0 if history >> 2 & 1 else 1)
            error = flags_e >> combo & 1
            bit_i = flags_i >> combo & 1
            history = (history << 1 | bit_i) & 7
            combo = (0 if history & 1 else 2) + (0 if history >> 2 & 1 else 1)
            bit_q = flags_q >> combo & 1
            history = (history << 1 | bit_q) & 7
            _pair_outcomes.append(bit_i | bit_q << 1 | error << 2 | history << 3)
    return _pair_outcomes


# speed

BENCHMARK_WORDS = 20000


def benchmark(params, words=BENCHMARK_WORDS):
    """Bits a second of word() at a fixed code, over a fixed count of words after set-up."""
    pole, mix = 0, 4
    simulation = LaneSim(params, seed=1)
    tap = stateye.best_tap(params, pole, mix, simulation.phase(pole, mix))
    codes = {"pole": pole, "mix": mix, "tap": tap, "trim_i": 0, "trim_q": 0, "trim_e": 0, "margin": 20,
             "cal_en": 0}
    simulation.word(codes)
    start = time.perf_counter()
    for _ in range(words):
        simulation.word(codes)
    return words * WORD_BITS / (time.perf_counter() - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.bitsim")
    parser.add_argument("--benchmark", action="store_true", help="print the speed of word()")
    parser.add_argument("--params", metavar="FILE", help="parameters file (default: the synthetic stand-in)")
    parser.add_argument("--words", type=int, default=BENCHMARK_WORDS)
    arguments = parser.parse_args(argv)
    if not arguments.benchmark:
        parser.error("nothing to do")
    try:
        params = lane_params.load(arguments.params) if arguments.params else lane_params.example()
    except lane_params.ParamsError as error:
        print(error, file=sys.stderr)
        return 1
    speed = benchmark(params, arguments.words)
    print(f"bitsim_words = {arguments.words}")
    print(f"bitsim_bits_per_s = {speed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
