"""Channel SPICE form against the model's pulse responses, victim and aggressor, on one time axis."""

import pathlib
import resource
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

SPICE = ROOT / "build" / "channel" / "channel.sp"
RUN_DIR = ROOT / "build" / "runs" / "tests-channel_spice"

UI = 80e-12
EDGE = 20e-12
STOP = 4e-9
GRID_STEP = 0.1e-12
PEAK_TIME_TOLERANCE = 2e-12
WAVEFORM_TOLERANCE = 0.01       # of the model's largest |v|
CPU_LIMIT = 10.0

# Both pulses start rising at t = 0, as the model's do, so the two time axes
# are the same and nothing is aligned afterwards.
DECK = """channel victim and aggressor pulses
.include {spice}

* victim driven
vvictim_p victim_src_p 0 pulse(0 0.5 0 {edge} {edge} {flat})
vvictim_n victim_src_n 0 pulse(0 -0.5 0 {edge} {edge} {flat})
rvictim_sp victim_src_p v_vin_p 50
rvictim_sn victim_src_n v_vin_n 50
rvictim_ap v_ain_p 0 50
rvictim_an v_ain_n 0 50
rvictim_vp v_vout_p 0 50
rvictim_vn v_vout_n 0 50
rvictim_wp v_aout_p 0 50
rvictim_wn v_aout_n 0 50
xvictim v_vin_p v_vin_n v_ain_p v_ain_n v_vout_p v_vout_n v_aout_p v_aout_n channel

* aggressor driven
vaggressor_p aggressor_src_p 0 pulse(0 0.5 0 {edge} {edge} {flat})
vaggressor_n aggressor_src_n 0 pulse(0 -0.5 0 {edge} {edge} {flat})
raggressor_sp aggressor_src_p a_ain_p 50
raggressor_sn aggressor_src_n a_ain_n 50
raggressor_vp a_vin_p 0 50
raggressor_vn a_vin_n 0 50
raggressor_rp a_vout_p 0 50
raggressor_rn a_vout_n 0 50
raggressor_wp a_aout_p 0 50
raggressor_wn a_aout_n 0 50
xaggressor a_vin_p a_vin_n a_ain_p a_ain_n a_vout_p a_vout_n a_aout_p a_aout_n channel

.control
set wr_singlescale
tran 0.5p {stop} 0 1p
wrdata {output} v(v_vout_p)-v(v_vout_n) v(a_vout_p)-v(a_vout_n)
quit
.endc
.end
"""


# helpers

def read_columns(path, columns):
    """Rows of an ngspice wrdata file with `columns` numbers each; raises on anything else."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    data = numpy.array(rows)
    if data.shape[0] < 100 or not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: too few rows or values that are not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    if data[-1, 0] < 0.999 * STOP:
        raise ValueError(f"{path}: the transient stopped at {data[-1, 0]:.4g} s")
    return data


def mismatches(time, measured, model_time, model_voltage):
    """Where the measured pulse departs from the model's on the same time axis; empty if it agrees.

    The peak times are those of the largest positive and negative excursions
    that reach a quarter of the model's largest |v|.
    """
    grid = numpy.arange(0, STOP, GRID_STEP)
    measured = numpy.interp(grid, time, measured)
    model = numpy.interp(grid, model_time, model_voltage)
    scale = numpy.max(numpy.abs(model))
    found = []
    for sign in (1, -1):
        if numpy.max(sign * model) < 0.25 * scale:
            continue
        offset = grid[numpy.argmax(sign * measured)] - grid[numpy.argmax(sign * model)]
        if abs(offset) > PEAK_TIME_TOLERANCE:
            found.append(f"{'positive' if sign > 0 else 'negative'} peak {offset * 1e12:+.1f} ps off")
    error = numpy.max(numpy.abs(measured - model)) / scale
    if error > WAVEFORM_TOLERANCE:
        found.append(f"waveform {100 * error:.2f} % off")
    return found


def delayed(time, voltage, delay):
    return numpy.interp(time - delay, time, voltage, left=0.0)


@pytest.fixture(scope="module")
def model_pulses():
    single_ended = channel.network()
    return {name: channel.pulse_response(UI, EDGE, aggressor=aggressor, single_ended=single_ended)
            for name, aggressor in (("victim", False), ("aggressor", True))}


@pytest.fixture(scope="module")
def spice_pulses():
    """Far-end victim differential voltage from ngspice for each driven pair, and the CPU seconds."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    subprocess.run(["make", "build/channel/channel.sp"], cwd=ROOT, check=True)
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / ".spiceinit").write_text("set num_threads=1\n")
    output = RUN_DIR / "pulses.txt"
    if output.exists():
        output.unlink()
    (RUN_DIR / "pulses.sp").write_text(DECK.format(spice=SPICE, edge=EDGE, flat=UI - EDGE, stop=STOP,
                                                   output=output.name))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([ngspice, "-b", "pulses.sp"], cwd=RUN_DIR, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (RUN_DIR / "pulses.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed ({result.returncode}):\n{log[-3000:]}")
    data = read_columns(output, 3)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"time": data[:, 0], "victim": data[:, 1], "aggressor": data[:, 2], "cpu": cpu}


# SPICE form against the model

@pytest.mark.parametrize("name", ["victim", "aggressor"])
def test_spice_pulse_matches_model(name, spice_pulses, model_pulses):
    assert mismatches(spice_pulses["time"], spice_pulses[name], *model_pulses[name]) == []


@pytest.mark.parametrize("name", ["victim", "aggressor"])
@pytest.mark.parametrize("delay", [10e-12, -10e-12])
def test_delayed_spice_pulse_fails(name, delay, spice_pulses, model_pulses):
    time = spice_pulses["time"]
    found = mismatches(time, delayed(time, spice_pulses[name], delay), *model_pulses[name])
    assert any("peak" in item for item in found)
    assert any("waveform" in item for item in found)


def test_crosstalk_is_small_and_flight_is_two_nanoseconds(spice_pulses):
    time = spice_pulses["time"]
    victim, aggressor = spice_pulses["victim"], spice_pulses["aggressor"]
    assert 0.01 < numpy.max(numpy.abs(aggressor)) / numpy.max(victim) < 0.2
    assert 1.5e-9 < time[numpy.argmax(victim)] < 2.5e-9


def test_spice_transient_cpu(spice_pulses):
    assert spice_pulses["cpu"] < CPU_LIMIT


# the checks themselves

@pytest.mark.parametrize("name", ["victim", "aggressor"])
def test_mismatches_catch_delay_scale_and_sign(name, model_pulses):
    time, voltage = model_pulses[name]
    assert mismatches(time, voltage, time, voltage) == []
    for delay in (3e-12, -3e-12):
        found = mismatches(time, delayed(time, voltage, delay), time, voltage)
        assert any("peak" in item for item in found)
        found = mismatches(time, voltage, time, delayed(time, voltage, delay))
        assert any("peak" in item for item in found)
    assert mismatches(time, 0.5 * voltage, time, voltage) == ["waveform 50.00 % off"]
    assert mismatches(time, 2.0 * voltage, time, voltage) == ["waveform 100.00 % off"]
    assert "waveform 200.00 % off" in mismatches(time, -voltage, time, voltage)


def test_tolerance_edges(model_pulses):
    time, voltage = model_pulses["victim"]
    assert mismatches(time, 1.005 * voltage, time, voltage) == []
    assert mismatches(time, 1.015 * voltage, time, voltage) == ["waveform 1.50 % off"]
    assert mismatches(time, delayed(time, voltage, 0.5e-12), time, voltage) == []


def test_read_columns_rejects_garbled_output(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "missing.txt", 3)
    cases = {
        "two_columns.txt": "".join(f"{k * 1e-11:e} 0\n" for k in range(500)),
        "nan.txt": "".join(f"{k * 1e-11:e} 0 {'nan' if k == 7 else 0}\n" for k in range(500)),
        "text.txt": "time victim aggressor\n" + "".join(f"{k * 1e-11:e} 0 0\n" for k in range(500)),
        "backwards.txt": "".join(f"{(500 - k) * 1e-11:e} 0 0\n" for k in range(500)),
        "short_run.txt": "".join(f"{k * 1e-12:e} 0 0\n" for k in range(500)),
        "few_rows.txt": "0 0 0\n4e-9 0 0\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            read_columns(tmp_path / name, 3)
    (tmp_path / "good.txt").write_text("".join(f"{k * 1e-11:e} 0 0\n" for k in range(401)))
    assert read_columns(tmp_path / "good.txt", 3).shape == (401, 3)
