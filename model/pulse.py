"""Pulse responses and waveforms at the DFE summer output."""

import numpy

from model import channel
from model.params import GRID_STEP_HZ, GRID_STOP_HZ

TX_VOLT = 0.8                       # open-circuit differential of one bit
TX_SOURCE_OHM = 50.0                # per side
TX_EDGE_S = 20e-12 / 0.6            # linear 0-100 % edge of a 20 ps 20-80 % edge

_network = None
_transfers = {}


# channel, built once

def channel_network():
    global _network
    if _network is None:
        _network = channel.network(channel.frequency_grid(GRID_STOP_HZ, GRID_STEP_HZ))
    return _network


def channel_transfer(pad_load, aggressor=False):
    key = (pad_load.ohm_per_side, pad_load.farad_per_side, bool(aggressor))
    if key not in _transfers:
        _transfers[key] = channel.transfer(channel_network(), TX_SOURCE_OHM, pad_load.ohm_per_side,
                                           pad_load.farad_per_side, aggressor=aggressor)
    return _transfers[key]


# spectra

def front_end(params, pole, mix):
    """Front end on the channel's grid, DC point 0 because the input is AC coupled."""
    frequency = channel_network().f
    grid = params.front_end.freq_hz
    if len(grid) != len(frequency) - 1 or numpy.max(numpy.abs(grid - frequency[1:])) > 1e-6 * GRID_STEP_HZ:
        raise ValueError(f"front end grid ({len(grid)} points to {grid[-1]:g} Hz) is not the channel's "
                         f"{GRID_STEP_HZ:g} Hz grid to {GRID_STOP_HZ:g} Hz")
    return numpy.concatenate([[0.0], params.response(pole, mix)])


def spectrum(params, pole, mix, aggressor=False):
    frequency = channel_network().f
    return (TX_VOLT * channel.pulse_spectrum(frequency, params.ui_s, TX_EDGE_S)
            * channel_transfer(params.front_end.pad_load, aggressor) * front_end(params, pole, mix))


def pulse_response(params, pole, mix, aggressor=False, time_step=0.5e-12):
    """Summer output for one bit of +0.8 V open-circuit differential, t = 0 at its start at the transmitter.

    The result covers one period of the 10 MHz grid (100 ns), so it is
    circular: the response before t = 0 is at the end of the array.
    """
    samples = int(round(1 / (GRID_STEP_HZ * time_step)))
    samples += samples % 2
    if samples // 2 + 1 < len(channel_network().f):
        raise ValueError("time step too coarse for the frequency grid")
    voltage = numpy.fft.irfft(spectrum(params, pole, mix, aggressor), samples) * samples * GRID_STEP_HZ
    return numpy.arange(samples) / (samples * GRID_STEP_HZ), voltage


# cursors

def periodic(time, voltage, instants):
    """Linear interpolation of a pulse on its uniform grid, read as periodic."""
    step = time[1] - time[0]
    position = numpy.mod((numpy.asarray(instants, dtype=float) - time[0]) / step, len(time))
    below = numpy.floor(position).astype(int) % len(time)
    fraction = position - numpy.floor(position)
    return (1 - fraction) * voltage[below] + fraction * voltage[(below + 1) % len(time)]


def sample(time, voltage, ui_s, phase_s, count_pre, count_post):
    """Samples at phase_s + k UI for k = -count_pre .. count_post; a column of phases gives one row each."""
    if count_pre < 0 or count_post < 0:
        raise ValueError("cursor counts must not be negative")
    offsets = numpy.arange(-count_pre, count_post + 1) * ui_s
    return periodic(time, voltage, numpy.add.outer(phase_s, offsets))


def cursors(params, pole, mix, phase_s, count_pre=2, count_post=30, aggressor=False, skew_s=0.0):
    """Cursors in volts; index count_pre is the main cursor.

    With aggressor set, these are the aggressor's cursors on the victim's
    sampling instants when the aggressor's bits start skew_s later than the
    victim's. skew_s has no effect on the victim.
    """
    time, voltage = pulse_response(params, pole, mix, aggressor)
    shift = skew_s if aggressor else 0.0
    return sample(time, voltage, params.ui_s, phase_s - shift, count_pre, count_post)


# pattern waveform

def waveform(params, codes, victim_bits, aggressor_bits, skew_s, time, phase_s=None):
    """Summer I differential waveform (volts) of a pattern at the times given.

    Victim bit n starts at n UI and aggressor bit n at n UI + skew_s. The
    slicers sample bit n at phase_s + n UI (default: the pulse peak), and the
    waveform near each instant is the summer of the slicer that samples
    there. Its tap follows the other slicer's decision on bit n - 1 by the
    tap's waveform from that slicer's clock crossing, and before then still
    carries the decision on bit n - 3. Decisions follow the sent bits.
    """
    pole, mix = codes["pole"], codes["mix"]
    ui = params.ui_s
    time = numpy.asarray(time, dtype=float)
    result = numpy.zeros_like(time)

    pulse_time, pulse = pulse_response(params, pole, mix)
    symbols = 2.0 * numpy.asarray(victim_bits, dtype=float) - 1.0
    for index, symbol in enumerate(symbols):
        result += symbol * periodic(pulse_time, pulse, time - index * ui)

    if aggressor_bits is not None:
        _, aggressor_pulse = pulse_response(params, pole, mix, aggressor=True)
        for index, bit in enumerate(aggressor_bits):
            result += (2.0 * bit - 1.0) * periodic(pulse_time, aggressor_pulse, time - index * ui - skew_s)

    # DFE feedback
    tap_volt = codes.get("tap", 0) * params.tap_mv_per_lsb * 1e-3
    if tap_volt != 0:
        if phase_s is None:
            phase_s = float(pulse_time[numpy.argmax(pulse)])
        nearest = numpy.floor((time - phase_s) / ui + 0.5).astype(int)
        share = params.tap_wave.at(time - phase_s - (nearest - 1) * ui)
        for back, weight in ((1, share), (3, 1 - share)):
            slot = nearest - back
            valid = (slot >= 0) & (slot < len(symbols))
            result[valid] -= tap_volt * weight[valid] * symbols[slot[valid]]
    return result
