"""Statistical eye on cursors with closed-form answers, and on the stand-in."""

import dataclasses
import pathlib
import subprocess
import sys

import numpy
import pytest
import scipy.stats

from model import params, stateye

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = 80e-12
STEP = 0.5e-12
BER = 1e-12


def triangle(amplitude=100.0, half_width=80e-12):
    phases = numpy.arange(-100e-12, 100e-12 + STEP / 2, STEP)
    main = amplitude * numpy.maximum(1 - numpy.abs(phases) / half_width, 0.0)
    return phases, main


def rectangle(amplitude=100.0, half_width=30e-12):
    phases = numpy.arange(-60e-12, 60e-12 + STEP / 2, STEP)
    main = numpy.where(numpy.abs(phases) <= half_width + STEP / 4, amplitude, 0.0)
    return phases, main


# distributions

def test_isi_distribution_of_two_levels():
    start, probability = stateye.isi_distribution([1.0, -2.0, 0.01], 1.0)
    values = start + numpy.arange(len(probability))
    occupied = probability > 0
    assert list(values[occupied]) == [-3.0, -1.0, 1.0, 3.0]
    assert numpy.allclose(probability[occupied], 0.25)


def test_jitter_weights_are_the_dual_dirac():
    offsets, weights = stateye.jitter_weights(STEP, 0.0, 4e-12)
    assert list(offsets) == [-4, 4] and numpy.allclose(weights, 0.5)
    offsets, weights = stateye.jitter_weights(STEP, 0.5e-12, 4e-12)
    mean = numpy.sum(offsets * weights) * STEP
    spread = numpy.sum((offsets * STEP) ** 2 * weights)
    assert abs(mean) < 1e-18
    assert spread == pytest.approx((2e-12) ** 2 + (0.5e-12) ** 2, rel=0.05)


# closed forms

def test_one_cursor_without_noise_or_jitter():
    phases, main = triangle()
    isi = numpy.full((len(phases), 1), 20.0)
    result = stateye.eye_from_cursors(phases, main, isi, 0.0, UI, rj_rms_s=0.0, dj_pp_s=0.0)
    # open where the main cursor exceeds the other cursor
    assert result.height_mv == pytest.approx(2 * (100 - 20), abs=0.01)
    assert result.width_ui == pytest.approx(2 * 80e-12 * (1 - 20 / 100) / UI, abs=STEP / UI)
    assert result.centre_s == pytest.approx(0.0, abs=STEP / 2)


def test_two_cursors_and_noise():
    phases, main = triangle()
    isi = numpy.column_stack([numpy.full(len(phases), 15.0), numpy.full(len(phases), -5.0)])
    noise = 2.0
    result = stateye.eye_from_cursors(phases, main, isi, noise, UI, rj_rms_s=0.0, dj_pp_s=0.0)

    # the worst quarter of the data holds main - 20 mV; its Gaussian tail sets the contour
    depth = -scipy.stats.norm.ppf(4 * BER)
    assert result.height_mv == pytest.approx(2 * (100 - 20 - depth * noise), abs=0.05)
    opening = 20 + depth * noise
    assert result.width_ui == pytest.approx(2 * 80e-12 * (1 - opening / 100) / UI, abs=0.004)


@pytest.mark.parametrize("rj, dj", [(0.5e-12, 4e-12), (1e-12, 0.0), (0.5e-12, 8e-12)])
def test_jitter_narrows_a_square_eye(rj, dj):
    phases, main = rectangle()
    isi = numpy.zeros((len(phases), 1))
    result = stateye.eye_from_cursors(phases, main, isi, 0.0, UI, rj_rms_s=rj, dj_pp_s=dj)

    # each edge is where a quarter (half the Diracs, half the bits) of the Gaussian tail meets the target
    edge = 30e-12 + STEP / 2
    depth = -scipy.stats.norm.ppf(4 * BER if dj > 0 else 2 * BER)
    expected = (2 * edge - dj - 2 * rj * depth) / UI
    assert result.width_ui == pytest.approx(expected, abs=0.3e-12 / UI)
    assert result.height_mv == pytest.approx(200.0, abs=0.01)


def test_bathtub_is_the_clean_one_shifted_by_the_diracs():
    phases, main = rectangle()
    isi = numpy.zeros((len(phases), 1))
    clean = stateye.eye_from_cursors(phases, main, isi, 0.0, UI, rj_rms_s=0.0, dj_pp_s=0.0)
    jittered = stateye.eye_from_cursors(phases, main, isi, 0.0, UI, rj_rms_s=0.0, dj_pp_s=4e-12)
    assert clean.width_ui - jittered.width_ui == pytest.approx(4e-12 / UI, abs=2 * STEP / UI)
    assert jittered.ber.max() == pytest.approx(0.5)


def test_closed_eye_has_no_width():
    phases, main = triangle(amplitude=30.0)
    isi = numpy.full((len(phases), 2), 20.0)
    result = stateye.eye_from_cursors(phases, main, isi, 1.0, UI)
    assert result.width_ui == 0.0
    assert result.height_mv < 0


def test_garbled_cursors_fail():
    phases, main = triangle()
    isi = numpy.zeros((len(phases), 1))
    with pytest.raises(ValueError):
        stateye.eye_from_cursors(phases, main[:-1], isi, 1.0, UI)
    with pytest.raises(ValueError):
        stateye.eye_from_cursors(phases, main, isi, 1.0, UI, ber=0.7)
    with pytest.raises(ValueError):
        stateye.eye_from_cursors(phases, main, isi, -1.0, UI)
    bent = phases.copy()
    bent[10] += 0.2e-12
    with pytest.raises(ValueError):
        stateye.eye_from_cursors(bent, main, isi, 1.0, UI)
    broken = main.copy()
    broken[3] = numpy.nan
    with pytest.raises(ValueError):
        stateye.eye_from_cursors(phases, broken, isi, 1.0, UI)
    with pytest.raises(ValueError):
        stateye.eye_from_cursors(phases[:20], main[:20], isi[:20], 1.0, UI)


# worst pick

def fake(width, height):
    return stateye.EyeResult(width, height, 0.0, numpy.zeros(1), numpy.zeros(1), BER, 0.0, 0.0, 0.0, 1.0)


def test_pick_worst_in_both_orders():
    results = [fake(0.6, 100.0), fake(0.5, 120.0), fake(0.5, 110.0), fake(0.7, 50.0)]
    assert stateye.pick_worst(results) == 2
    assert stateye.pick_worst(results[::-1]) == 1
    narrow_but_tall = [fake(0.4, 300.0), fake(0.6, 20.0)]
    assert stateye.pick_worst(narrow_but_tall) == 0
    assert stateye.pick_worst(narrow_but_tall[::-1]) == 1


# stand-in

@pytest.fixture(scope="module")
def stand_in():
    return params.example("tt")


def test_tap_that_cancels_the_post_cursor_opens_the_eye(stand_in):
    heights = {tap: stateye.eye(stand_in, {"pole": 0, "mix": 4, "tap": tap}, 0.0).height_mv
               for tap in (-17, 0, 17)}
    assert heights[17] > heights[0] + 50 > heights[-17] + 100


def test_worst_skew_is_the_narrowest_eye(stand_in):
    codes = {"pole": 0, "mix": 4, "tap": 17}
    skew, worst = stateye.worst_skew(stand_in, codes, steps=4)
    widths = [stateye.eye(stand_in, codes, step * UI / 4).width_ui for step in range(4)]
    assert skew in [step * UI / 4 for step in range(4)]
    assert worst.width_ui == min(widths)
    assert max(widths) > min(widths)
    assert worst.skew_s == skew
    assert "4 ps peak to peak" in worst.assumptions()


def test_command_prints_figures_and_draws_the_bathtub(stand_in, tmp_path):
    path = tmp_path / "tt.json"
    params.save(stand_in, path)
    png = tmp_path / "bathtub.png"
    result = subprocess.run([sys.executable, "-m", "model.stateye", str(path), "--pole", "0", "--mix", "4",
                             "--tap", "17", "--steps", "2", "--plot", str(png)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"eye_width_ui", "eye_height_mv", "centre_ps", "worst_skew_ps", "rj_rms_ps",
                            "dj_pp_ps", "noise_rms_mv"}
    assert 0.3 < float(figures["eye_width_ui"]) < 1.0
    assert float(figures["rj_rms_ps"]) == 0.5 and float(figures["dj_pp_ps"]) == 4.0
    data = png.read_bytes()
    assert data[:4] == b"\x89PNG"
    assert int.from_bytes(data[16:20], "big") == 640 and int.from_bytes(data[20:24], "big") == 360
    assert b"model/stateye.py" in data


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"schema": 2}')
    result = subprocess.run([sys.executable, "-m", "model.stateye", str(path), "--pole", "0", "--mix", "4",
                             "--tap", "0"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "front_end" in result.stderr
    assert "eye_width_ui" not in result.stdout


# the tap in time

FINE = 0.1e-12


def synthetic_cursors(first_post_mv=60.0, half_width=70e-12):
    """A triangular main cursor of 100 mV, a flat first post-cursor and nothing else."""
    def table(params, pole, mix, skew_s, **_):
        phases = numpy.arange(-110e-12, 110e-12 + FINE / 2, FINE)
        main = 100.0 * numpy.maximum(1 - numpy.abs(phases) / half_width, 0.0)
        first_post = numpy.full(len(phases), first_post_mv)
        others = numpy.zeros((len(phases), stateye.COUNT_PRE + stateye.COUNT_POST - 1))
        return phases, main, first_post, others, numpy.zeros((len(phases), 1))
    return table


def step_tap(settle_s):
    time_s = numpy.arange(0.0, 160.5e-12, FINE)
    return params.TapWave(time_s, (time_s >= settle_s).astype(float))


def clean_worst(stand_in, tap_wave, tap=20):
    model = dataclasses.replace(stand_in, tap_wave=tap_wave)
    return stateye.worst_skew(model, {"pole": 0, "mix": 4, "tap": tap}, steps=2, rj_rms_s=0.0, dj_pp_s=0.0,
                              noise_rms_mv=0.0)[1]


def test_late_tap_closes_the_early_side(stand_in, monkeypatch):
    # Tap 20 cancels the 60 mV post-cursor once settled, so the settled eye spans the main
    # cursor's +/-70 ps. Before the tap moves, bit n - 1's 60 mV and the tap of 60 mV still on
    # bit n - 3 add up to 120 mV, more than the main cursor anywhere: with the clock at c the
    # early edge is at c - 80 + 30 ps. The clock sits at the centre, c = (c - 50 + 70) / 2,
    # so c = 20 ps and the eye spans -30 to 70 ps.
    monkeypatch.setattr(stateye, "cursor_table", synthetic_cursors())
    settled = clean_worst(stand_in, params.settled_tap())
    late = clean_worst(stand_in, step_tap(30e-12))
    assert settled.width_ui == pytest.approx(140 / 80, abs=0.3 / 80)
    assert settled.centre_s == pytest.approx(0.0, abs=0.2e-12)
    assert late.width_ui == pytest.approx(100 / 80, abs=0.3 / 80)
    assert late.centre_s == pytest.approx(20e-12, abs=0.2e-12)
    # height at the centre, where the tap has settled: twice the main cursor at 20 ps
    assert late.height_mv == pytest.approx(2 * 100 * (1 - 20 / 70), abs=0.6)


def test_later_tap_closes_more(stand_in, monkeypatch):
    monkeypatch.setattr(stateye, "cursor_table", synthetic_cursors())
    widths = [clean_worst(stand_in, step_tap(settle * 1e-12)).width_ui for settle in (10, 30, 40)]
    # every 10 ps of settling costs 20 ps of width while the tap limits the early side
    assert widths == pytest.approx([140 / 80, 100 / 80, 80 / 80], abs=0.3 / 80)


def test_constant_tap_gives_the_settled_eye(stand_in):
    codes = {"pole": 0, "mix": 4, "tap": 10}
    constant = dataclasses.replace(stand_in, tap_wave=params.TapWave(numpy.array([0.0, 80e-12, 160e-12]),
                                                                      numpy.ones(3)))
    skew, result = stateye.worst_skew(constant, codes)
    # the eye of the model with the tap constant over the UI (model/stateye.py at ca58149)
    assert result.width_ui == pytest.approx(0.6541829039356789, rel=1e-12)
    assert result.height_mv == pytest.approx(164.83194035437646, rel=1e-12)
    assert result.centre_s == pytest.approx(2116.805698948906e-12, rel=1e-12)
    assert skew == 5e-12
    plain = stateye.eye(constant, codes, skew, centred=False)
    assert (plain.width_ui, plain.height_mv, plain.centre_s) == (result.width_ui, result.height_mv, result.centre_s)


def test_tap_share_reads_the_waveform_one_ui_back(stand_in):
    model = dataclasses.replace(stand_in, tap_wave=params.TapWave(numpy.array([0.0, 40e-12, 60e-12]),
                                                                   numpy.array([0.0, 0.0, 1.0])))
    shares = stateye.tap_shares(model, numpy.array([-40e-12, -30e-12, -25e-12, 0.0]) + 1e-9, 1e-9)
    assert shares == pytest.approx([0.0, 0.5, 0.75, 1.0])
    assert numpy.all(stateye.tap_shares(model, numpy.zeros(3), None) == 1.0)


def test_centre_search_converges_or_fails():
    class Eye:
        def __init__(self, centre, width=0.5):
            self.centre_s, self.width_ui = centre, width

    # centre = 10 ps + half the crossing: the fixed point is 20 ps
    found = stateye.centred_eyes(lambda reference: Eye(0.0 if reference is None else 10e-12 + reference / 2))
    assert found.centre_s == pytest.approx(20e-12, abs=0.05e-12)
    # a centre that runs away from the crossing never settles
    with pytest.raises(ValueError, match="still differ"):
        stateye.centred_eyes(lambda reference: Eye(0.0 if reference is None else 2 * reference + 10e-12))
    closed = stateye.centred_eyes(lambda reference: Eye(0.0 if reference is None else 2 * reference + 10e-12, 0.0))
    assert closed.width_ui == 0.0


@pytest.mark.parametrize("early_width, late_width", [(0.3815, 0.3808), (0.3808, 0.3815)])
def test_centre_on_a_step_of_the_grid_takes_the_narrower_eye(early_width, late_width):
    class Eye:
        def __init__(self, centre, width):
            self.centre_s, self.width_ui = centre, width

    # the centre jumps from 20.028 to 19.972 ps as the crossing passes 20 ps: no fixed point
    def evaluate(reference):
        if reference is None:
            return Eye(18e-12, 0.40)
        if reference < 20e-12:
            return Eye(20.028e-12, early_width)
        return Eye(19.972e-12, late_width)

    found = stateye.centred_eyes(evaluate)
    assert found.width_ui == min(early_width, late_width)
    assert found.centre_s == pytest.approx(20e-12, abs=0.03e-12)



def plain_isi(levels_mv, step_mv, base=None):
    shifts = numpy.abs(numpy.rint(numpy.asarray(levels_mv, dtype=float) / step_mv).astype(int))
    probability = numpy.ones(1) if base is None else base[1]
    for shift in sorted(shifts[shifts > 0], reverse=True):
        grown = numpy.zeros(len(probability) + 2 * shift)
        grown[:len(probability)] += 0.5 * probability
        grown[2 * shift:] += 0.5 * probability
        probability = grown
    return -(len(probability) // 2) * step_mv, probability


def test_isi_distribution_is_the_plain_sum_to_the_last_bit():
    generator = numpy.random.default_rng(3)
    for _ in range(300):
        levels = generator.normal(0.0, generator.choice([0.2, 2.0, 20.0]), generator.integers(0, 80))
        base = plain_isi(generator.normal(0.0, 4.0, generator.integers(0, 40)), 0.1) \
            if generator.random() < 0.5 else None
        start, probability = stateye.isi_distribution(levels, 0.1, base)
        expected_start, expected = plain_isi(levels, 0.1, base)
        assert start == expected_start and probability.tobytes() == expected.tobytes()


def test_eye_without_height_keeps_width_and_centre():
    phases, main = triangle()
    isi = numpy.column_stack([0.3 * main, -0.1 * main])
    full = stateye.eye_from_cursors(phases, main, isi, 2.0, UI)
    bare = stateye.eye_from_cursors(phases, main, isi, 2.0, UI, height=False)
    assert (bare.width_ui, bare.centre_s) == (full.width_ui, full.centre_s)
    assert numpy.isnan(bare.height_mv) and full.height_mv > 0


def test_centre_phase_from_given_responses(stand_in):
    responses = stateye.pulses(stand_in, 1, 5)
    assert stateye.centre_phase(stand_in, 1, 5, responses=responses) == stateye.centre_phase(stand_in, 1, 5)
