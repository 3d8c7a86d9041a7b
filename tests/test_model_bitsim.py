"""Word-by-word lane simulation: decisions, DFE sign, trims and margin."""

import dataclasses
import pathlib

import numpy
import pytest
import scipy.stats

from model import bitsim, params, pulse, stateye
from model.prbs import prbs

WORDS = 2000


def lane_codes(**changes):
    codes = {"pole": 0, "mix": 4, "tap": 0, "trim_i": 0, "trim_q": 0, "trim_e": 0, "margin": 0, "cal_en": 0}
    codes.update(changes)
    return codes


def run(simulation, codes, words):
    data, errors = zip(*(simulation.word(codes) for _ in range(words)))
    return numpy.array(data), numpy.array(errors)


def unpack(words, width):
    words = numpy.asarray(words, dtype=numpy.int64)
    return ((words[:, None] >> numpy.arange(width)) & 1).astype(numpy.uint8)


@pytest.fixture(scope="module")
def stand_in():
    return params.example("tt")


@pytest.fixture(scope="module")
def centre(stand_in):
    return stateye.centre_phase(stand_in, 0, 4)


@pytest.fixture(scope="module")
def good_tap(stand_in, centre):
    return stateye.best_tap(stand_in, 0, 4, centre)


# decisions of one word

def reference_decide(voltage, tap, threshold_i, threshold_q, threshold_e, previous):
    data = errors = 0
    for index, value in enumerate(voltage):
        summed = value - tap if previous else value + tap
        threshold = threshold_i if index % 2 == 0 else threshold_q
        bit = summed > threshold
        if index % 2 == 0 and summed > threshold_e:
            errors |= 1 << (index // 2)
        data |= int(bit) << index
        previous = bit
    return data, errors, bool(previous)


@pytest.mark.parametrize("tap", [-7.0, 0.0, 4.0, 12.0])
@pytest.mark.parametrize("previous", [False, True])
def test_decide_matches_a_plain_loop(tap, previous):
    random = numpy.random.default_rng(5)
    for _ in range(300):
        voltage = random.normal(0.0, 10.0, 16)
        thresholds = random.normal(0.0, 3.0, 3)
        assert bitsim.decide(voltage, tap, *thresholds, previous) == reference_decide(voltage, tap, *thresholds,
                                                                                     previous)


def test_positive_tap_cancels_a_positive_post_cursor():
    # 2 mV after a 1 reads 2 - 5 and after a 0 reads 2 + 5
    voltage = numpy.full(16, 2.0)
    assert bitsim.decide(voltage, 5.0, 0.0, 0.0, 100.0, False)[:2] == (0x5555, 0)
    assert bitsim.decide(voltage, 5.0, 0.0, 0.0, 100.0, True)[:2] == (0xAAAA, 0)
    assert bitsim.decide(voltage, -5.0, 0.0, 0.0, 100.0, False)[:2] == (0x0000, 0)
    assert bitsim.decide(voltage, -5.0, 0.0, 0.0, 100.0, True)[:2] == (0xFFFF, 0)
    assert bitsim.decide(-voltage, 5.0, 0.0, 0.0, 100.0, False)[:2] == (0x5555, 0)
    # slicer E at 6 mV sees 7 on the I samples that follow a 0
    assert bitsim.decide(voltage, 5.0, 0.0, 0.0, 6.0, False)[:2] == (0x5555, 0xFF)
    assert bitsim.decide(voltage, 5.0, 0.0, 0.0, 6.0, True)[:2] == (0xAAAA, 0x00)



def reference_timed(voltage, tap, share, threshold_i, threshold_q, threshold_e, history):
    decisions = [history >> 2 & 1, history >> 1 & 1, history & 1]
    data = errors = 0
    for index, value in enumerate(voltage):
        summed = value - tap * (share * (2 * decisions[-1] - 1) + (1 - share) * (2 * decisions[-3] - 1))
        threshold = threshold_i if index % 2 == 0 else threshold_q
        bit = int(summed > threshold)
        if index % 2 == 0 and summed > threshold_e:
            errors |= 1 << (index // 2)
        data |= bit << index
        decisions.append(bit)
    return data, errors, decisions[-1] | decisions[-2] << 1 | decisions[-3] << 2


@pytest.mark.parametrize("share", [0.0, 0.3, 0.8, 1.0, 1.02])
@pytest.mark.parametrize("history", [0, 1, 4, 6])
def test_timed_decide_matches_a_plain_loop(share, history):
    random = numpy.random.default_rng(7)
    for _ in range(200):
        voltage = random.normal(0.0, 10.0, 16)
        thresholds = random.normal(0.0, 3.0, 3)
        tap = random.uniform(-12.0, 12.0)
        assert bitsim.decide_timed(voltage, tap, share, *thresholds, history) == \
            reference_timed(voltage, tap, share, *thresholds, history)


def test_timed_decide_with_a_settled_tap_is_decide():
    random = numpy.random.default_rng(9)
    for history in range(8):
        voltage = random.normal(0.0, 10.0, 16)
        data, errors, latest = bitsim.decide(voltage, 6.0, 0.5, -0.5, 3.0, bool(history & 1))
        timed = bitsim.decide_timed(voltage, 6.0, 1.0, 0.5, -0.5, 3.0, history)
        assert timed[:2] == (data, errors) and bool(timed[2] & 1) == latest


def test_unsettled_tap_still_follows_the_decision_three_back():
    # 2 mV samples and a 5 mV tap: with none of it moved yet, sample n reads 2 -/+ 5 from
    # d(n - 3) and decides its opposite, so from d(-3), d(-2), d(-1) = 0, 0, 1 the word runs
    # 1, 1, 0, 0, 0, 1 and repeats
    voltage = numpy.full(16, 2.0)
    history = 0b001                     # d(n - 1) = 1, d(n - 2) = 0, d(n - 3) = 0
    data, _, _ = bitsim.decide_timed(voltage, 5.0, 0.0, 0.0, 0.0, 100.0, history)
    assert data == sum(1 << index for index in range(16) if index % 6 in (0, 1, 5))
    # a quarter moved: the samples where d(n - 1) and d(n - 3) differ read 2 -/+ 2.5
    data, _, _ = bitsim.decide_timed(voltage, 5.0, 0.25, 0.0, 0.0, 100.0, history)
    assert data == reference_timed(voltage, 5.0, 0.25, 0.0, 0.0, 100.0, history)[0]


def test_lane_takes_the_tap_at_one_ui_from_the_other_clock(stand_in, centre, good_tap):
    codes = lane_codes(tap=good_tap, margin=20)
    constant = params.TapWave(numpy.array([0.0, 1e-10]), numpy.ones(2))
    settled = bitsim.LaneSim(stand_in, seed=3, phase_s=centre)
    timed = bitsim.LaneSim(dataclasses.replace(stand_in, tap_wave=constant), seed=3, phase_s=centre)
    assert timed.tap_share == 1.0
    assert numpy.array_equal(run(settled, codes, 50), run(timed, codes, 50))

    half = params.TapWave(numpy.array([0.0, 70e-12, 90e-12]), numpy.array([0.0, 0.0, 1.0]))
    slow = bitsim.LaneSim(dataclasses.replace(stand_in, tap_wave=half), seed=3, phase_s=centre)
    assert slow.tap_share == pytest.approx(0.5)
    data, _ = run(slow, codes, 50)
    assert data.shape == (50,)


def test_periodic_sum_known_answer():
    symbols = numpy.array([1.0, -1.0, -1.0, 1.0, 1.0])
    # main 10, first post-cursor 3, one pre-cursor 1
    result = bitsim.periodic_sum([1.0, 10.0, 3.0], symbols, 1)
    expected = [10 * symbols[n] + 3 * symbols[n - 1] + symbols[(n + 1) % 5] for n in range(5)]
    assert numpy.allclose(result, expected)


# the lane on the stand-in

def test_noiseless_decisions_are_the_sent_bits(stand_in, centre, good_tap):
    simulation = bitsim.LaneSim(stand_in, noise_rms_mv=0.0)
    data, errors = run(simulation, lane_codes(tap=good_tap), 200)
    bits = unpack(data, 16).ravel()
    assert numpy.array_equal(bits, prbs(7, len(bits)))
    assert simulation.phase(0, 4) == pytest.approx(centre)
    # slicer E at the same threshold as slicer I decides as it does
    assert numpy.array_equal(unpack(errors, 8), unpack(data, 16)[:, 0::2])


def test_tap_sign_decides_the_errors_at_a_low_boost_code(stand_in):
    phase = stateye.centre_phase(stand_in, 0, 0)
    sent = prbs(7, 16 * 300)

    def bit_errors(tap):
        simulation = bitsim.LaneSim(stand_in, phase_s=phase, noise_rms_mv=0.0)
        data, _ = run(simulation, lane_codes(mix=0, tap=tap), 300)
        return int(numpy.sum(unpack(data, 16).ravel() != sent))

    # the first post-cursor is about 100 mV here, so the eye needs the full positive tap
    assert bit_errors(31) == 0
    assert bit_errors(0) > 50
    assert bit_errors(-31) > bit_errors(0)


def ones_fraction(stand_in, codes, slicer, noise_mv, offsets=None, words=WORDS):
    simulation = bitsim.LaneSim(stand_in, seed=11, noise_rms_mv=noise_mv, offsets_mv=offsets)
    data, errors = run(simulation, codes, words)
    if slicer == "e":
        return unpack(errors, 8).mean()
    first = 0 if slicer == "i" else 1
    return unpack(data, 16)[:, first::2].mean()


@pytest.mark.parametrize("slicer", ["i", "q", "e"])
def test_trim_raises_the_threshold_under_cal_en(stand_in, slicer):
    # 2.8 mV rms noise against a 2.8 mV LSB: one LSB up leaves Q(1) ones, one down 1 - Q(1)
    name = f"trim_{slicer}"
    tolerance = 0.012 if slicer == "e" else 0.009
    up = ones_fraction(stand_in, lane_codes(cal_en=1, **{name: 1}), slicer, 2.8)
    down = ones_fraction(stand_in, lane_codes(cal_en=1, **{name: -1}), slicer, 2.8)
    assert up == pytest.approx(scipy.stats.norm.sf(1.0), abs=tolerance)
    assert down == pytest.approx(scipy.stats.norm.cdf(1.0), abs=tolerance)

    # an offset of -2 LSB and a trim of +2 cancel
    offsets = {"i": 0.0, "q": 0.0, "e": 0.0, slicer: -5.6}
    balanced = ones_fraction(stand_in, lane_codes(cal_en=1, **{name: 2}), slicer, 2.8, offsets)
    assert balanced == pytest.approx(0.5, abs=tolerance + 0.005)


def test_margin_lsb_under_cal_en(stand_in):
    # the margin LSB is 2.5 mV against the trim's 2.8 mV
    fraction = ones_fraction(stand_in, lane_codes(cal_en=1, margin=2), "e", 2.5)
    assert fraction == pytest.approx(scipy.stats.norm.sf(2.0), abs=0.006)
    fraction = ones_fraction(stand_in, lane_codes(cal_en=1, margin=-1), "e", 2.5)
    assert fraction == pytest.approx(scipy.stats.norm.cdf(1.0), abs=0.012)


def test_err_falls_as_the_margin_rises(stand_in, centre, good_tap):
    def error_fraction(margin):
        simulation = bitsim.LaneSim(stand_in, phase_s=centre, seed=2)
        data, errors = run(simulation, lane_codes(tap=good_tap, margin=margin), 400)
        ones = unpack(data, 16)[:, 0::2] == 1
        return unpack(errors, 8)[ones].mean()

    fractions = [error_fraction(margin) for margin in (-63, 50, 55, 63)]
    assert fractions[0] == 1.0
    assert fractions[0] > fractions[1] > fractions[2] > fractions[3]
    assert error_fraction(55) == fractions[2]


def test_offset_function_follows_the_mix_code(stand_in):
    def offset(codes):
        return {"i": 20.0 if codes["mix"] == 0 else -20.0, "q": 0.0, "e": 0.0}

    simulation = bitsim.LaneSim(stand_in, offset_fn=offset, offsets_mv={"i": 99.0, "q": 0.0, "e": 0.0})
    data, _ = run(simulation, lane_codes(mix=0, cal_en=1), 50)
    assert unpack(data, 16)[:, 0::2].sum() == 0
    data, _ = run(simulation, lane_codes(mix=1, cal_en=1), 50)
    assert unpack(data, 16)[:, 0::2].mean() == 1.0


def test_same_seed_same_words(stand_in):
    codes = lane_codes(cal_en=1)
    first = run(bitsim.LaneSim(stand_in, seed=3), codes, 100)
    again = run(bitsim.LaneSim(stand_in, seed=3), codes, 100)
    other = run(bitsim.LaneSim(stand_in, seed=4), codes, 100)
    assert all(numpy.array_equal(a, b) for a, b in zip(first, again))
    assert not numpy.array_equal(first[0], other[0])


def test_margin_end_codes_are_in_range(stand_in):
    simulation = bitsim.LaneSim(stand_in, phase_s=2.1e-9)
    for margin in (-127, 127):
        simulation.word(lane_codes(margin=margin))


def test_bad_codes_and_options_fail(stand_in):
    simulation = bitsim.LaneSim(stand_in, phase_s=2.1e-9)
    for codes in (lane_codes(tap=32), lane_codes(margin=-128), lane_codes(margin=128), lane_codes(mix=8),
                  lane_codes(cal_en=2), lane_codes(trim_q=1.5), lane_codes(tap=True)):
        with pytest.raises(ValueError):
            simulation.word(codes)
    codes = lane_codes()
    del codes["trim_e"]
    with pytest.raises(ValueError, match="trim_e"):
        simulation.word(codes)
    with pytest.raises(ValueError):
        bitsim.LaneSim(stand_in, offsets_mv={"i": 0.0, "q": 0.0})
    with pytest.raises(ValueError):
        bitsim.LaneSim(stand_in, victim="prbs8")
    with pytest.raises(ValueError):
        bitsim.LaneSim(stand_in, aggressor=[0, 2, 1])


def test_samples_agree_with_the_pulse_waveform(stand_in):
    # Both sum the same pulses, so a slip of one UI or a sign would show as about 100 mV. They part by a
    # few mV only through the pulse's slow tail: the waveform starts from a quiet line and keeps every
    # bit, bitsim keeps 127 cursors. We compare after four PRBS7 periods.
    phase, skew = 2.1e-9, 13e-12
    simulation = bitsim.LaneSim(stand_in, phase_s=phase, skew_s=skew, noise_rms_mv=0.0)
    position = 32 * 16
    simulation.position = position
    linear = simulation._linear(0, 4)
    instants = phase + (position + numpy.arange(16)) * 80e-12
    waveform = pulse.waveform(stand_in, {"pole": 0, "mix": 4, "tap": 0}, prbs(7, position + 24),
                              prbs(9, position + 24), skew, instants) * 1e3
    assert numpy.max(numpy.abs(linear - waveform)) < 3.0
    assert numpy.max(numpy.abs(waveform)) > 100.0


# words worked out ahead

CASE_PARAMS = pathlib.Path(__file__).resolve().parent / "cases" / "params_tt.json"


@pytest.fixture(scope="module")
def characterised():
    return params.load(CASE_PARAMS)


def code_runs(seed, runs):
    """Random codes, each with a count of words and how many of them are kept."""
    generator = numpy.random.default_rng(seed)
    for _ in range(runs):
        codes = lane_codes(pole=int(generator.integers(0, 2)), mix=int(generator.integers(3, 5)),
                           tap=int(generator.integers(-25, 26)), trim_i=int(generator.integers(-4, 5)),
                           trim_q=int(generator.integers(-4, 5)), trim_e=int(generator.integers(-4, 5)),
                           margin=int(generator.integers(-90, 91)), cal_en=int(generator.random() < 0.2))
        count = int(generator.integers(1, 40))
        yield codes, count, int(generator.integers(0, count + 1))


@pytest.mark.parametrize("which", ["characterised", "stand_in"])
def test_words_ahead_are_the_words_one_by_one(which, request, monkeypatch):
    # small noise blocks, so that kept and dropped words cross block edges
    monkeypatch.setattr(bitsim, "NOISE_BLOCK", 24)
    model = request.getfixturevalue(which)
    ahead, single = bitsim.LaneSim(model, seed=4), bitsim.LaneSim(model, seed=4)
    single.phases = ahead.phases
    kept = 0
    for codes, count, used in code_runs(8, 120):
        words, states = ahead.ahead(codes, count)
        assert len(words) == count and len(states) == count + 1
        ahead.set_state(states[used])
        assert [single.word(codes) for _ in range(used)] == words[:used]
        assert ahead.state() == single.state()
        kept += used
    assert kept > 10 * 24


def test_a_lane_set_back_gives_the_same_words(characterised):
    lane = bitsim.LaneSim(characterised, seed=2)
    codes = lane_codes(mix=3, tap=15, margin=60)
    first, states = lane.ahead(codes, 30)
    lane.set_state(states[12])
    again, _ = lane.ahead(codes, 18)
    assert again == first[12:]
    assert len(set(first)) > 20


def test_a_lane_set_back_past_its_kept_noise_fails(characterised, monkeypatch):
    monkeypatch.setattr(bitsim, "NOISE_BLOCK", 8)
    lane = bitsim.LaneSim(characterised, seed=2)
    codes = lane_codes(mix=3, tap=15, margin=60)
    _, states = lane.ahead(codes, 30)
    lane.set_state(states[0])
    with pytest.raises(RuntimeError, match="dropped"):
        lane.word(codes)
