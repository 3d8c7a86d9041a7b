"""Channel model figures, and its SPICE form against the FFT of the scikit-rf Sdd21."""

import math
import pathlib
import resource
import shutil
import subprocess
import sys
import tempfile

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

SPICE = ROOT / "build" / "channel" / "channel.sp"

UI = 80e-12
EDGE = 20e-12
START = 100e-12
STOP = 18e-9
SOURCE_VOLT = 0.5           # open circuit, per side
PEAK_TOLERANCE = 0.03
SHAPE_TOLERANCE = 0.03
CPU_LIMIT = 20.0

DECK = """channel pulse response
.include {spice}
vsp sp 0 pulse(0 {volt} {start} {edge} {edge} {flat})
vsn sn 0 pulse(0 {negative} {start} {edge} {edge} {flat})
rsp sp vin_p 50
rsn sn vin_n 50
rap ain_p 0 50
ran ain_n 0 50
rvp vout_p 0 50
rvn vout_n 0 50
rwp aout_p 0 50
rwn aout_n 0 50
xchannel vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n channel
.control
tran 0.5p {stop} 0 1p
wrdata {output} v(vout_p)-v(vout_n)
quit
.endc
.end
"""


# helpers

def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file; raises on anything else."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    data = numpy.array(rows)
    if data.shape[0] < 100 or not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: too few rows or values that are not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def reference_pulse(single_ended, time):
    """FFT of Sdd21 times the source pulse, 50 ohm per side at both ends."""
    mixed = channel.mixed_mode(single_ended)
    frequency = single_ended.f
    step = frequency[1] - frequency[0]
    spectrum = (mixed.s[:, 1, 0] * SOURCE_VOLT * channel.pulse_spectrum(frequency, UI, EDGE)
                * numpy.exp(-2j * math.pi * frequency * START))
    samples = 200000
    voltage = numpy.fft.irfft(spectrum, samples) * samples * step
    return numpy.interp(time, numpy.arange(samples) / (samples * step), voltage)


def compare(time, measured, reference):
    """Peak error and worst per-UI error, each aligned on its own peak, as fractions of the reference peak."""
    grid = numpy.arange(0, time[-1], 0.1e-12)
    measured = numpy.interp(grid, time, measured)
    reference = numpy.interp(grid, time, reference)
    measured_peak, reference_peak = numpy.argmax(measured), numpy.argmax(reference)
    scale = reference[reference_peak]
    before = int(min(grid[measured_peak], grid[reference_peak]) / UI)
    after = int((grid[-1] - max(grid[measured_peak], grid[reference_peak])) / UI)
    cursors = numpy.arange(-before, after + 1) * UI
    measured_cursors = numpy.interp(grid[measured_peak] + cursors, grid, measured)
    reference_cursors = numpy.interp(grid[reference_peak] + cursors, grid, reference)
    peak_error = (measured[measured_peak] - scale) / scale
    shape_error = numpy.max(numpy.abs(measured_cursors - reference_cursors)) / scale
    return peak_error, shape_error, len(cursors)


@pytest.fixture(scope="module")
def single_ended():
    return channel.network()


@pytest.fixture(scope="module")
def spice_pulse():
    """Victim far-end differential pulse from ngspice, and the CPU seconds of the run."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    subprocess.run(["make", "build/channel/channel.sp"], cwd=ROOT, check=True)
    with tempfile.TemporaryDirectory(prefix="channel-") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        output = folder / "pulse.txt"
        (folder / "pulse.sp").write_text(DECK.format(
            spice=SPICE, volt=SOURCE_VOLT, negative=-SOURCE_VOLT, start=START, edge=EDGE,
            flat=UI - EDGE, stop=STOP, output=output))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run([ngspice, "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            pytest.fail(f"ngspice failed ({result.returncode}):\n{log[-3000:]}")
        time, voltage = read_wrdata(output)
    if time[-1] < STOP * 0.999:
        pytest.fail(f"transient stopped at {time[-1]:.4g} s")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time, voltage, cpu


# scikit-rf model

def test_loss_and_crosstalk_at_nyquist(single_ended):
    figures = channel.figures(single_ended)
    assert abs(figures["sdd21_db"] - (-14.0)) <= 0.3
    assert abs(figures["fext_db"] - (-28.0)) <= 0.5
    assert 1.5 <= figures["flight_ns"] <= 2.5


def test_network_is_reciprocal_and_passive(single_ended):
    s = single_ended.s
    assert numpy.max(numpy.abs(s - numpy.swapaxes(s, 1, 2))) < 1e-9
    assert numpy.max(numpy.linalg.svd(s, compute_uv=False)) <= 1 + 1e-9


def test_modal_form_matches_coupled_line():
    frequency = numpy.linspace(1e6, 30e9, 61)
    for section in channel.channel_sections():
        transform, _, _ = channel.modes(section)
        admittance, propagation = channel.modal_line(section, frequency)
        modal = channel.modal_chain(transform, admittance, propagation)
        exact = channel.chain_matrix(section, frequency)
        assert numpy.max(numpy.abs(modal - exact)) <= 1e-9 * numpy.max(numpy.abs(exact))


def test_pulse_response_function(single_ended):
    time = numpy.arange(0, 10e-9, 1e-12)
    expected = reference_pulse(single_ended, time + START)
    pulse_time, voltage = channel.pulse_response(UI, EDGE, single_ended=single_ended)
    voltage = numpy.interp(time, pulse_time, voltage)
    assert numpy.max(numpy.abs(voltage - expected)) < 1e-6 * numpy.max(expected)

    # A 20 ns bit gives half the open-circuit swing, less the DC loss. The skin
    # effect's slow tail still lacks about half a percent after 17 ns.
    time, voltage = channel.pulse_response(20e-9, EDGE, amplitude=2.0, single_ended=single_ended)
    settled = numpy.interp(19e-9, time, voltage)
    dc_gain = 10 ** (channel.figures(single_ended)["dc_loss_db"] / 20)
    assert settled == pytest.approx(dc_gain, rel=1e-2)

    # pad capacitance at the far end takes some of the peak
    _, loaded = channel.pulse_response(UI, EDGE, load_farad=150e-15, single_ended=single_ended)
    assert 0.8 < numpy.max(loaded) / numpy.max(expected) < 1.0


def test_aggressor_pulse_is_fext(single_ended):
    mixed = channel.mixed_mode(single_ended)
    transfer = channel.transfer(single_ended, aggressor=True)
    assert numpy.max(numpy.abs(transfer - mixed.s[:, 1, 2] / 2)) < 1e-12
    _, victim = channel.pulse_response(single_ended=single_ended)
    _, crosstalk = channel.pulse_response(aggressor=True, single_ended=single_ended)
    assert 0.01 < numpy.max(numpy.abs(crosstalk)) / numpy.max(victim) < 0.2


# SPICE form

def test_spice_pulse_matches_sdd21(single_ended, spice_pulse):
    time, voltage, _ = spice_pulse
    peak_error, shape_error, cursors = compare(time, voltage, reference_pulse(single_ended, time))
    assert cursors > 200
    assert abs(peak_error) <= PEAK_TOLERANCE
    assert shape_error <= SHAPE_TOLERANCE


def test_spice_transient_cpu(spice_pulse):
    assert spice_pulse[2] < CPU_LIMIT


def test_spice_file_header():
    subprocess.run(["make", "build/channel/channel.sp"], cwd=ROOT, check=True)
    lines = SPICE.read_text().splitlines()
    assert lines[0].startswith("* Generated by model/channel.py")
    assert ".subckt channel vin_p vin_n ain_p ain_n vout_p vout_n aout_p aout_n" in lines
    assert not any(line.split()[0][0].lower() in "oy" for line in lines if line and line[0] not in "*.")


# the checks themselves

def test_compare_catches_scale_and_tail(single_ended):
    time = numpy.arange(0, STOP, 0.5e-12)
    reference = reference_pulse(single_ended, time)
    assert compare(time, reference, reference)[:2] == (0.0, 0.0)
    assert compare(time, 1.05 * reference, reference)[0] == pytest.approx(0.05)
    bump = reference + 0.05 * numpy.max(reference) * (numpy.abs(time - 6e-9) < 40e-12)
    assert compare(time, bump, reference)[1] > SHAPE_TOLERANCE
    late = numpy.interp(time - 2 * UI, time, reference)
    assert compare(time, late, reference)[1] < 1e-3


def test_read_wrdata_rejects_garbled_output(tmp_path):
    missing = tmp_path / "missing.txt"
    with pytest.raises(OSError):
        read_wrdata(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0\n1e-12 nan\n" * 100)
    with pytest.raises(ValueError):
        read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 0\n1e-12 1\n")
    with pytest.raises(ValueError):
        read_wrdata(short)
    text = tmp_path / "text.txt"
    text.write_text("time value\n" + "0 0\n" * 200)
    with pytest.raises(ValueError):
        read_wrdata(text)
