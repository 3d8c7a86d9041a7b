"""Pulse responses at the summer output against the channel alone, with known front ends."""

import dataclasses
import math

import numpy
import pytest

from model import channel, params, pulse

UI = 80e-12
STEP = 0.5e-12


def with_front_end(base, response):
    """Stand-in parameters whose front end at every code is the array given."""
    front = dataclasses.replace(base.front_end, response={key: response for key in params.KEYS})
    return dataclasses.replace(base, front_end=front)


@pytest.fixture(scope="module")
def stand_in():
    return params.example("tt")


@pytest.fixture(scope="module")
def grid(stand_in):
    return stand_in.front_end.freq_hz


def channel_reference(stand_in, aggressor=False):
    """Channel pulse of 0.8 V into the pad load, less its DC term, which our AC-coupled front end removes."""
    network = pulse.channel_network()
    load = stand_in.front_end.pad_load
    time, voltage = channel.pulse_response(UI, pulse.TX_EDGE_S, load_ohm=load.ohm_per_side,
                                           load_farad=load.farad_per_side, amplitude=0.8, aggressor=aggressor,
                                           single_ended=network, time_step=STEP)
    transfer = channel.transfer(network, 50.0, load.ohm_per_side, load.farad_per_side, aggressor=aggressor)
    dc_term = 0.8 * transfer[0].real * UI * params.GRID_STEP_HZ
    return time, voltage - dc_term


def test_flat_gain_scales_the_channel_pulse(stand_in, grid):
    gain = 1.7
    model = with_front_end(stand_in, numpy.full(len(grid), gain, dtype=complex))
    time, voltage = pulse.pulse_response(model, 0, 0)
    reference_time, reference = channel_reference(stand_in)
    assert numpy.array_equal(time, reference_time)
    assert numpy.max(numpy.abs(voltage - gain * reference)) < 1e-9
    assert voltage.max() == pytest.approx(gain * reference.max(), rel=1e-9)
    assert 0.1 < voltage.max() / gain < 0.3


def test_aggressor_is_the_far_end_crosstalk(stand_in, grid):
    model = with_front_end(stand_in, numpy.ones(len(grid), dtype=complex))
    _, victim = pulse.pulse_response(model, 1, 2)
    _, crosstalk = pulse.pulse_response(model, 1, 2, aggressor=True)
    _, reference = channel_reference(stand_in, aggressor=True)
    assert numpy.max(numpy.abs(crosstalk - reference)) < 1e-9
    assert 0.005 < numpy.max(numpy.abs(crosstalk)) / victim.max() < 0.2


def test_pure_delay_moves_the_pulse_by_exactly_that_delay(stand_in, grid):
    delay = 12.5e-12
    flat = with_front_end(stand_in, numpy.ones(len(grid), dtype=complex))
    delayed = with_front_end(stand_in, numpy.exp(-2j * math.pi * grid * delay))
    _, before = pulse.pulse_response(flat, 0, 0)
    _, after = pulse.pulse_response(delayed, 0, 0)
    samples = int(round(delay / STEP))
    assert numpy.max(numpy.abs(after - numpy.roll(before, samples))) < 1e-9
    assert numpy.argmax(after) - numpy.argmax(before) == samples


def test_response_at_dc_is_zero(stand_in):
    _, voltage = pulse.pulse_response(stand_in, 0, 4)
    assert abs(voltage.mean()) < 1e-12
    assert voltage.max() > 0.1


def test_other_grid_is_refused(stand_in):
    coarse = numpy.arange(1, 2001) * 20e6
    front = dataclasses.replace(stand_in.front_end, freq_hz=coarse,
                                response={key: numpy.ones(2000, dtype=complex) for key in params.KEYS})
    with pytest.raises(ValueError, match="grid"):
        pulse.pulse_response(dataclasses.replace(stand_in, front_end=front), 0, 0)


def test_stand_in_main_cursor_near_150_mv(stand_in):
    time, voltage = pulse.pulse_response(stand_in, 0, 4)
    peak = time[numpy.argmax(voltage)]
    main = pulse.cursors(stand_in, 0, 4, peak)[2]
    assert 135e-3 < main < 165e-3
    assert 1.5e-9 < peak < 2.5e-9


def test_cursors_step_by_one_ui(stand_in):
    phase = 2.1e-9
    cursors = pulse.cursors(stand_in, 0, 4, phase, count_pre=2, count_post=10)
    later = pulse.cursors(stand_in, 0, 4, phase + UI, count_pre=2, count_post=10)
    assert len(cursors) == 13
    assert numpy.allclose(later[:-1], cursors[1:], atol=1e-12)
    time, voltage = pulse.pulse_response(stand_in, 0, 4)
    assert cursors[2] == pytest.approx(numpy.interp(phase, time, voltage), abs=1e-12)
    assert cursors[3] == pytest.approx(numpy.interp(phase + UI, time, voltage), abs=1e-12)


def test_skew_delays_the_aggressor_only(stand_in):
    phase = 2.1e-9
    aligned = pulse.cursors(stand_in, 2, 5, phase, aggressor=True)
    skewed = pulse.cursors(stand_in, 2, 5, phase, aggressor=True, skew_s=UI)
    assert numpy.allclose(skewed[1:], aligned[:-1], atol=1e-12)
    assert not numpy.allclose(skewed, aligned, atol=1e-5)
    victim = pulse.cursors(stand_in, 2, 5, phase)
    assert numpy.array_equal(victim, pulse.cursors(stand_in, 2, 5, phase, skew_s=UI))


def test_waveform_is_the_sum_of_pulses(stand_in):
    # the pulse is one period of the 10 MHz grid, so it is read as periodic
    codes = {"pole": 0, "mix": 4, "tap": 0}
    time = numpy.arange(0, 4e-9, 1e-12)
    quiet = numpy.zeros(20, dtype=int)
    single = quiet.copy()
    single[5] = 1
    pulse_time, voltage = pulse.pulse_response(stand_in, 0, 4)
    period = pulse_time[1] + pulse_time[-1]
    difference = (pulse.waveform(stand_in, codes, single, None, 0.0, time)
                  - pulse.waveform(stand_in, codes, quiet, None, 0.0, time))
    expected = 2 * numpy.interp(time - 5 * UI, pulse_time, voltage, period=period)
    assert numpy.max(numpy.abs(difference - expected)) < 1e-9

    aggressor = numpy.zeros(20, dtype=int)
    aggressor[3] = 1
    skew = 17e-12
    _, crosstalk = pulse.pulse_response(stand_in, 0, 4, aggressor=True)
    with_aggressor = (pulse.waveform(stand_in, codes, quiet, aggressor, skew, time)
                      - pulse.waveform(stand_in, codes, quiet, numpy.zeros(20, dtype=int), skew, time))
    expected = 2 * numpy.interp(time - 3 * UI - skew, pulse_time, crosstalk, period=period)
    assert numpy.max(numpy.abs(with_aggressor - expected)) < 1e-9


def test_waveform_feedback_opposes_the_previous_bit(stand_in):
    bits = numpy.array([0, 1, 1, 0, 1, 0, 0, 1])
    phase = 2.1e-9
    instants = phase + numpy.arange(1, len(bits)) * UI
    plain = pulse.waveform(stand_in, {"pole": 0, "mix": 4, "tap": 0}, bits, None, 0.0, instants, phase_s=phase)
    tapped = pulse.waveform(stand_in, {"pole": 0, "mix": 4, "tap": 5}, bits, None, 0.0, instants, phase_s=phase)
    # bit n - 1 decided 1 pulls sample n down by the tap
    expected = -5 * stand_in.tap_mv_per_lsb * 1e-3 * (2 * bits[:-1] - 1)
    assert numpy.allclose(tapped - plain, expected, atol=1e-12)


def test_waveform_tap_follows_its_waveform(stand_in):
    # the tap reaches half its step 50 ps after the other slicer's clock crossing, 30 ps before this one's
    wave = params.TapWave(numpy.array([0.0, 40e-12, 60e-12]), numpy.array([0.0, 0.0, 1.0]))
    model = dataclasses.replace(stand_in, tap_wave=wave)
    bits = numpy.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 1])
    phase = 2.1e-9
    tap = 5 * stand_in.tap_mv_per_lsb * 1e-3
    symbols = 2 * bits - 1
    codes = {"pole": 0, "mix": 4, "tap": 5}
    for offset, share in ((-30e-12, 0.5), (-39e-12, 0.05), (-25e-12, 0.75), (0.0, 1.0), (35e-12, 1.0)):
        instants = phase + numpy.arange(3, len(bits)) * UI + offset
        plain = pulse.waveform(model, dict(codes, tap=0), bits, None, 0.0, instants, phase_s=phase)
        tapped = pulse.waveform(model, codes, bits, None, 0.0, instants, phase_s=phase)
        expected = -tap * (share * symbols[2:-1] + (1 - share) * symbols[:-3])
        assert numpy.allclose(tapped - plain, expected, atol=1e-12), offset


def test_waveform_with_a_constant_tap_steps_half_a_ui_after_each_instant(stand_in):
    constant = dataclasses.replace(stand_in, tap_wave=params.TapWave(numpy.array([0.0, 1e-10]), numpy.ones(2)))
    bits = numpy.array([0, 1, 1, 0, 1, 0, 0, 1])
    phase = 2.1e-9
    time = phase + numpy.arange(0, len(bits) * UI, 1e-12)
    codes = {"pole": 0, "mix": 4, "tap": 7}
    difference = (pulse.waveform(constant, codes, bits, None, 0.0, time, phase_s=phase)
                  - pulse.waveform(constant, dict(codes, tap=0), bits, None, 0.0, time, phase_s=phase))
    # the model before the tap's waveform: bit n's tap from half a UI after its instant
    slot = numpy.floor((time - phase) / UI + 0.5).astype(int) - 1
    valid = (slot >= 0) & (slot < len(bits))
    expected = numpy.zeros_like(time)
    expected[valid] = -7 * stand_in.tap_mv_per_lsb * 1e-3 * (2 * bits[slot[valid]] - 1)
    assert numpy.array_equal(difference == 0, expected == 0)
    assert numpy.allclose(difference, expected, atol=1e-12)
