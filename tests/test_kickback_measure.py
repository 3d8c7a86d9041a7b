"""kickback_measure on ramps of known threshold and dip, and its refusals."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "blocks" / "kickback_measure.sp"
PS = 1e-12
PERIOD = 160
FIRST = 100
COUNT = 20
STOP = FIRST + PERIOD * COUNT + 200


def crossing(k):
    return FIRST + PERIOD * k


def sample(k, start=0.100, slope=0.002):
    return start + slope * k


def dip_points(depths):
    """Triangular dips that start at each crossing, bottom 4 ps on and end 20 ps on (ps, V)."""
    points = [(0.0, 0.0)]
    for k, depth in enumerate(depths):
        points += [(crossing(k), 0.0), (crossing(k) + 4, -depth), (crossing(k) + 20, 0.0)]
    return points + [(STOP, 0.0)]


def decision_points(flips, first=-0.5):
    """Decision levels that change 30 ps after the crossing of each index in flips."""
    points, level = [(0.0, first)], first
    for k in flips:
        points += [(crossing(k) + 29, level), (crossing(k) + 31, -level)]
        level = -level
    return points + [(STOP, level)]


def pwl(points):
    return " ".join(f"{time:g}p {value:.9g}" for time, value in points)


def run_measure(tmp_path, depths, flips, slope=0.002, first=-0.5, crossings=None, omit=()):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    crossings = crossings if crossings is not None else [crossing(k) for k in range(COUNT)]
    ramp_end = sample(0, slope=slope) + slope * (STOP - FIRST) / PERIOD
    lines = [
        "kickback measure on known waveforms",
        f"vramp ramp 0 pwl(0 {sample(0, slope=slope) - slope * FIRST / PERIOD:.9g} {STOP}p {ramp_end:.9g})",
        f"vdip dip 0 pwl({pwl(dip_points(depths))})",
        f"vdecide decide_node 0 pwl({pwl(decision_points(flips, first))})",
        ".control",
        f"tran 0.5p {STOP}p 0 0.5p",
    ]
    if "wave" not in omit:
        lines.append("let wave = v(ramp) + v(dip)")
    if "decide" not in omit:
        lines.append("let decide = v(decide_node)")
    if "cross_times" not in omit:
        lines.append(f"let cross_times = vector({len(crossings)})")
        lines += [f"let cross_times[{k}] = {time * PS:.9g}" for k, time in enumerate(crossings)]
    lines += [
        ".endc",
        f".include {MEASURE}",
        ".control",
        "let threshold_mv = 1e3*threshold",
        "let dip_flip_mv = 1e3*dip_flip",
        "let dip_max_mv = 1e3*dip_max",
        "echo found = $&threshold_mv $&dip_flip_mv $&dip_max_mv",
        ".endc",
        ".end",
    ]
    (tmp_path / "known.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    match = re.search(r"^found = (\S+) (\S+) (\S+)$", log, re.M)
    if result.returncode != 0 or not match:
        return result.returncode, log, None
    return result.returncode, log, [float(value) for value in match.groups()]


# known answers

def test_threshold_between_last_zero_and_first_one(tmp_path):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [10])
    assert status == 0, log[-2000:]
    threshold, dip_flip, dip_max = found
    assert threshold == pytest.approx(1e3 * (sample(9) + sample(10)) / 2, abs=0.05)
    assert dip_flip == pytest.approx(12.0, abs=0.2)
    assert dip_max == pytest.approx(12.0, abs=0.2)


def test_flip_later_moves_the_threshold(tmp_path):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [15])
    assert status == 0, log[-2000:]
    assert found[0] == pytest.approx(1e3 * (sample(14) + sample(15)) / 2, abs=0.05)


def test_dip_read_at_the_flip_and_worst_anywhere(tmp_path):
    depths = [0.004] * COUNT
    depths[9], depths[10] = 0.010, 0.014
    depths[3] = 0.030
    status, log, found = run_measure(tmp_path, depths, [10])
    assert status == 0, log[-2000:]
    assert found[1] == pytest.approx(12.0, abs=0.2)
    assert found[2] == pytest.approx(30.0, abs=0.2)


def test_worst_dip_late_in_the_ramp(tmp_path):
    depths = [0.004] * COUNT
    depths[17] = 0.030
    depths[3] = 0.020
    status, log, found = run_measure(tmp_path, depths, [10])
    assert status == 0, log[-2000:]
    assert found[2] == pytest.approx(30.0, abs=0.2)


# refusals

def test_two_flips_fail(tmp_path):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [8, 12])
    assert status != 0 and found is None
    assert "decision changes" in log


def test_no_flip_fails(tmp_path):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [])
    assert status != 0 and found is None


def test_falling_decision_fails(tmp_path):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [10], first=0.5)
    assert status != 0 and found is None
    assert "does not rise" in log


def test_falling_ramp_fails(tmp_path):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [10], slope=-0.002)
    assert status != 0 and found is None


@pytest.mark.parametrize("name", ["wave", "decide", "cross_times"])
def test_missing_input_fails(tmp_path, name):
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [10], omit=(name,))
    assert status != 0 and found is None


def test_crossing_past_the_end_fails(tmp_path):
    crossings = [crossing(k) for k in range(COUNT)] + [STOP + 100]
    status, log, found = run_measure(tmp_path, [0.012] * COUNT, [10], crossings=crossings)
    assert status != 0 and found is None
    assert "outside" in log
