"""dfe_settle's band measure on waveforms of known settling, and the deck's tap code bits."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "dfe_settle.sp"
MEASURE = ROOT / "benches" / "blocks" / "dfe_settle_measure.sp"
PS = 1e-12


def ringing(clock, before, final, entry):
    """Step after the clock, overshoot, a first entry, a ring out of the band, last entry at clock + entry (ps, V)."""
    step = final - before
    return [
        (clock + 20, before),
        (clock + 30, final + 0.25 * step),
        (clock + entry - 10, final + 0.05 * step),
        (clock + entry - 5, final - 0.2 * step),
        (clock + entry + 5, final),
    ]


def ramp(clock, before, final, start, entry):
    """Straight step from clock + start that crosses into the 10 % band at clock + entry."""
    finish = start + (entry - start) / 0.9
    return [(clock + start, before), (clock + finish, final)]


def pwl(points, start_value, stop=600):
    """PWL body in ps and V, flat before the first point and after the last."""
    pairs = [(0.0, start_value)] + sorted(points) + [(stop, sorted(points)[-1][1] if points else start_value)]
    return " ".join(f"{time:g}p {value:.9g}" for time, value in pairs)


def run_measure(tmp_path, wave_i, wave_q, cases, omit=()):
    """Run the measure on two waveforms; cases are dicts of clock, end, final (ps), measure_q, sign."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    inputs = {
        "case_clock": [case["clock"] * PS for case in cases],
        "case_end": [case["end"] * PS for case in cases],
        "case_final": [case["final"] * PS for case in cases],
        "case_measure_q": [case["measure_q"] for case in cases],
        "case_sign": [case["sign"] for case in cases],
        "case_group": [case.get("group", 0) for case in cases],
    }
    lines = [
        "dfe_settle measure on known waveforms",
        f"vi wi 0 pwl({pwl(wave_i[1], wave_i[0])})",
        f"vq wq 0 pwl({pwl(wave_q[1], wave_q[0])})",
        ".control",
        "tran 0.5p 600p 0 0.5p",
        "let wave_i = v(wi)",
        "let wave_q = v(wq)",
    ]
    for name, values in inputs.items():
        if name not in omit:
            lines.append(f"let {name} = vector({len(values)})")
            lines += [f"let {name}[{index}] = {value:.9g}" for index, value in enumerate(values)]
    lines += [
        ".endc",
        f".include {MEASURE}",
        ".control",
        "let settle_all_ps = case_settle*1e12",
        "let step_all_mv = case_step*1e3",
        "let worst_all_ps = group_worst*1e12",
        "echo settle_all_ps = $&settle_all_ps",
        "echo step_all_mv = $&step_all_mv",
        "echo worst_all_ps = $&worst_all_ps",
        ".endc",
        ".end",
    ]
    (tmp_path / "known.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    found = {}
    for name in ("settle_all_ps", "step_all_mv", "worst_all_ps"):
        match = re.search(rf"^{name} = (.+)$", log, re.M)
        if match:
            found[name] = [float(value) for value in match.group(1).split()]
    if result.returncode != 0 or len(found) < 3:
        return result.returncode, log, None, None, None
    return result.returncode, log, found["settle_all_ps"], found["step_all_mv"], found["worst_all_ps"]


def case(clock, measure_q, sign):
    """A case as the deck sets it: window to the other clock 80 ps on, final value 225 ps on."""
    return {"clock": clock, "end": clock + 80, "final": clock + 225, "measure_q": measure_q, "sign": sign}


# known answers

def test_last_entry_after_a_ring(tmp_path):
    # Q summer falls after I decides 1, I summer rises after Q decides 0
    wave_q = (0.01, ringing(100, 0.01, -0.11, 55))
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)])
    assert status == 0, log[-2000:]
    assert settles == pytest.approx([55.0, 47.0], abs=0.3)
    assert steps == pytest.approx([-120.0, 110.0], abs=0.5)
    assert worst[0] == pytest.approx(55.0, abs=0.3)


def test_cases_keep_their_order(tmp_path):
    wave_q = (0.01, ringing(100, 0.01, -0.11, 47))
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 55))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)])
    assert status == 0, log[-2000:]
    assert settles == pytest.approx([47.0, 55.0], abs=0.3)
    assert worst[0] == pytest.approx(55.0, abs=0.3)


def test_worst_of_each_group(tmp_path):
    # the row's cases in group 0, full scale in group 1, each group's worst in either place
    wave_q = (0.01, ringing(80, 0.01, -0.11, 47) + ramp(320, -0.11, 0.01, 25, 35))
    wave_i = (-0.01, ringing(200, -0.01, 0.10, 55) + ramp(440, 0.10, -0.01, 20, 60))
    cases = [case(80, 1, -1), case(200, 0, 1), case(320, 1, 1), case(440, 0, -1)]
    for number, group in enumerate([0, 0, 1, 1]):
        cases[number]["group"] = group
    for item in cases:
        item["final"] = item["clock"] + 140
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, cases)
    assert status == 0, log[-2000:]
    assert settles == pytest.approx([47.0, 55.0, 35.0, 60.0], abs=0.3)
    assert worst == pytest.approx([55.0, 60.0], abs=0.3)


def test_time_counts_from_the_clock(tmp_path):
    # the step leaves 25 ps after the clock, as the SR output does, and enters at 35 ps and 18 ps
    wave_q = (0.01, ramp(100, 0.01, -0.11, 25, 35))
    wave_i = (0.11, ramp(300, 0.11, -0.01, 12, 18))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, -1)])
    assert status == 0, log[-2000:]
    assert settles == pytest.approx([35.0, 18.0], abs=0.3)
    assert steps == pytest.approx([-120.0, -120.0], abs=0.5)


def test_kick_after_the_window_is_left_out(tmp_path):
    # the other slicer's kickback after its clock leaves the band and comes back before the final value
    kick = [(190, -0.11), (195, -0.08), (215, -0.11)]
    wave_q = (0.01, ramp(100, 0.01, -0.11, 25, 35) + kick)
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)])
    assert status == 0, log[-2000:]
    assert settles == pytest.approx([35.0, 47.0], abs=0.3)


# failures

def test_never_settling_fails(tmp_path):
    # still 20 % of the step away at the other slicer's clock
    wave_q = (0.01, [(125, 0.01), (180, -0.086), (300, -0.11)])
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)])
    assert status != 0
    assert settles is None
    assert "case 1 never settles" in log


def test_leaving_the_band_before_the_window_ends_fails(tmp_path):
    wave_q = (0.01, ramp(100, 0.01, -0.11, 25, 35) + [(170, -0.11), (175, -0.08), (200, -0.08), (210, -0.11)])
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)])
    assert status != 0
    assert settles is None
    assert "case 1 never settles" in log


def test_step_of_the_wrong_sign_fails(tmp_path):
    wave_q = (0.01, ringing(100, 0.01, -0.11, 55))
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, -1)])
    assert status != 0
    assert settles is None
    assert "case 2 tap step has the wrong sign" in log


def test_missing_tap_step_fails(tmp_path):
    # a tap that never switches leaves nothing to settle
    wave_q = (0.01, [])
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)])
    assert status != 0
    assert settles is None


def test_missing_input_fails(tmp_path):
    wave_q = (0.01, ringing(100, 0.01, -0.11, 55))
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), case(300, 0, 1)], omit=("case_final",))
    assert status != 0
    assert settles is None
    assert "missing or mismatched inputs" in log


def test_final_value_outside_the_run_fails(tmp_path):
    wave_q = (0.01, ringing(100, 0.01, -0.11, 55))
    wave_i = (-0.01, ringing(300, -0.01, 0.10, 47))
    late = case(300, 0, 1)
    late["final"] = 700
    status, log, settles, steps, worst = run_measure(tmp_path, wave_i, wave_q, [case(100, 1, -1), late])
    assert status != 0
    assert settles is None
    assert "case 2 has its times out of order or outside the run" in log


# the deck's tap code

def test_tap_bits_of_the_deck(tmp_path):
    text = DECK.read_text()
    function = re.search(r"^\.func tap_bit.*$", text, re.M).group(0)
    codes = re.search(r"^\.param tap_first=(\d+) tap_second=(\d+)$", text, re.M)
    assert codes, "tap codes missing from the deck"
    assert [int(codes.group(1)), int(codes.group(2))] == [18, 31]
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    lines = ["tap bits", function]
    for code in (18, 31, 5):
        for bit in range(5):
            lines.append(f"v{code}_{bit} n{code}_{bit} 0 {{tap_bit({code}, {2 ** bit})}}")
            lines.append(f"r{code}_{bit} n{code}_{bit} 0 1k")
    lines += [".control", "op", "print all", ".endc", ".end"]
    (tmp_path / "bits.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    found = {name: float(value) for name, value in re.findall(r"^n(\d+_\d) = (\S+)$", result.stdout, re.M)}
    for code in (18, 31, 5):
        for bit in range(5):
            assert found[f"{code}_{bit}"] == (code >> bit) & 1, (code, bit)


# the deck's sources

def deck_element(text, name):
    """One element of the deck with its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^{name} .*$", joined, re.M)
    assert len(found) == 1, f"{name} missing from the deck"
    return found[0]


def test_clocks_of_the_deck_are_the_pulse(tmp_path):
    text = DECK.read_text()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    lines = [
        "deck clocks against pulse sources",
        ".param vdd=0.7",
        deck_element(text, "bckp"),
        deck_element(text, "bckn"),
        "vrefp refp 0 pulse(0 {vdd} 92.5p 15p 15p 65p 160p)",
        "vrefn refn 0 pulse({vdd} 0 92.5p 15p 15p 65p 160p)",
        ".control",
        "tran 0.25p 3480p 0 0.25p",
        "let error_p = vecmax(abs(v(sckp) - v(refp)))",
        "let error_n = vecmax(abs(v(sckn) - v(refn)))",
        "meas tran mid_rise find v(sckp) at=100p",
        "meas tran mid_late find v(sckp) at=3300p",
        "meas tran high find v(sckp) at=3212.5p",
        "echo clock_errors = $&error_p $&error_n",
        ".endc",
        ".end",
    ]
    (tmp_path / "clocks.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    errors = [float(value) for value in re.search(r"^clock_errors = (\S+) (\S+)$", result.stdout, re.M).groups()]
    assert max(errors) < 1e-6
    # half way up the first edge and a late one, and the top of the falling edge between
    for name, value in (("mid_rise", 0.35), ("mid_late", 0.35), ("high", 0.7)):
        assert float(re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M).group(1)) == pytest.approx(value, abs=1e-6)


def test_markers_sit_on_the_source_edges_of_every_timed_clock_edge():
    body = re.search(r"pwl\((.*)\)", deck_element(DECK.read_text(), "vmark")).group(1).split()
    times = [float(value[:-1]) for value in body[2::2]]
    assert times == sorted(times)
    # every marker is a corner of a source edge, 15 ps apart in pairs
    assert all((time - 92.5) % 80 in (0.0, 15.0) for time in times)
    # the edges behind the calibration samples and, for each case, its deciding edge and the other slicer's next
    edges = [252.5, 412.5, 572.5] + [412.5 + 560 * case + shift for case in range(6) for shift in (0, 80)]
    assert sorted(set(times)) == sorted({edge + corner for edge in edges for corner in (0.0, 15.0)})


@pytest.mark.parametrize("name", ["bx", "btap0", "btap1", "btap2", "btap3", "btap4"])
def test_level_sources_end_flat_past_the_run(name):
    # pwl in a B source extrapolates its last segment
    ending = re.search(r", (\S+|\{[^}]*\}), 10n, (\S+|\{[^}]*\})\)$", deck_element(DECK.read_text(), name))
    assert ending and ending.group(1) == ending.group(2)
