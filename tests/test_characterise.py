import math
import pathlib
import re

import numpy
import pytest

from benches import characterise as ch
from model import params as model_params

CASES = pathlib.Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# ngspice output

def test_table_known(tmp_path):
    path = write(tmp_path / "a.dat", " time out\n 0.0 1.5e-3\n 1e-12 -2.0e-3\n")
    table = ch.read_table(path, ["out"])
    assert table[:, 1] == pytest.approx([1.5e-3, -2.0e-3])


@pytest.mark.parametrize("text", [
    " time out\n 0.0 1.5e-3\n 1e-12\n",                 # short row
    " time out\n 0.0 1.5e-3\n 1e-12 ***\n",             # no number
    " time out\n 0.0 nan\n",                             # not finite
    " time other\n 0.0 1.0\n",                           # wrong column
    " time\n 0.0\n",                                     # no column
    " time out\n",                                       # no rows
    "",
])
def test_table_garbled(tmp_path, text):
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(write(tmp_path / "a.dat", text), ["out"])


def test_table_missing(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(tmp_path / "none.dat", ["out"])


def test_noise_table_short_row():
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(CASES / "characterise_noise_short_row.dat", ["onoise_spectrum", "inoise_spectrum"])


def ac_file(path, frequency, gain, admittance):
    lines = [" frequency h h y y"]
    lines += [f" {f:.8e} {g.real:.8e} {g.imag:.8e} {y.real:.8e} {y.imag:.8e}"
              for f, g, y in zip(frequency, gain, admittance)]
    return write(path, "\n".join(lines) + "\n")


def front_end_like(frequency):
    """A CTLE's zero at 1 GHz and poles at 6, 12 and 20 GHz, a pole and zero at tens of MHz, a 15 ps delay."""
    s = 1j * frequency
    low = (s + 20e6) / (s + 60e6)
    boost = (1 + s / 1e9) / ((1 + s / 6e9) * (1 + s / 12e9) * (1 + s / 20e9))
    return 0.2 * low * boost * numpy.exp(-2j * math.pi * frequency * 15e-12)


def test_complex_and_grid(tmp_path):
    frequency = ch.GRID_STEP * numpy.arange(1, ch.GRID_POINTS + 1)
    gain = 0.5 * numpy.exp(-2j * math.pi * frequency * 30e-12)
    admittance = 0.02 + 2j * math.pi * frequency * 2e-13
    grid, (h, y) = ch.read_complex(ac_file(tmp_path / "ac.dat", frequency, gain, admittance), ["h", "y"])
    assert h[1000] == pytest.approx(gain[1000], rel=1e-6)
    assert y[-1] == pytest.approx(admittance[-1], rel=1e-6)


def decades(per_decade, stop=40e9):
    """The points of an ngspice sweep by decades from 10 MHz, its last point at `stop`."""
    count = int(math.floor(per_decade * math.log10(stop / 10e6) + 1e-9))
    return 10e6 * (stop / 10e6) ** (numpy.arange(count + 1) / count)


def test_response_on_grid_recovers_a_front_end():
    samples = decades(ch.AC_PER_DECADE)
    whole, error = ch.response_on_grid(samples, front_end_like(samples), "ac.dat")
    grid = ch.GRID_STEP * numpy.arange(1, ch.GRID_POINTS + 1)
    truth = front_end_like(grid)
    assert numpy.max(numpy.abs(whole - truth)) < 1e-6 * numpy.max(numpy.abs(truth))
    assert 0 < error < ch.SPLINE_LIMIT


def test_response_on_grid_refuses_a_sharp_resonance():
    samples = decades(ch.AC_PER_DECADE)
    s = 1j * samples
    sharp = front_end_like(samples) * (1 + 0.2 / (1 + s / (5e9 * 300) + (s / 5e9) ** 2))
    with pytest.raises(ch.CharacteriseError, match="smooth"):
        ch.response_on_grid(samples, sharp, "ac.dat")


def test_response_on_grid_refuses_a_short_or_garbled_sweep():
    samples = decades(ch.AC_PER_DECADE)
    for wrong in (samples[:-1], samples[1:], samples[::-1], decades(10), samples * 1.01):
        with pytest.raises(ch.CharacteriseError, match="sweep|points"):
            ch.response_on_grid(wrong, front_end_like(wrong), "ac.dat")
    with pytest.raises(ch.CharacteriseError, match="zero"):
        ch.response_on_grid(samples, 0 * samples, "ac.dat")


def white_and_rolled_off(frequency, level=4e-9, corner=8e9):
    return level / numpy.sqrt(1 + (frequency / corner) ** 4)


def test_noise_on_grid_known_rms():
    samples = decades(ch.NOISE_PER_DECADE, 40e9 * 10 ** (1 / ch.NOISE_PER_DECADE))
    grid = numpy.linspace(ch.GRID_STEP, 40e9, ch.NOISE_POINTS)
    expected = ch.noise_rms(grid, white_and_rolled_off(grid))
    assert ch.noise_on_grid(samples, white_and_rolled_off(samples), "noise.dat") == pytest.approx(expected, rel=1e-6)
    # twice the density is twice the rms
    assert ch.noise_on_grid(samples, 2 * white_and_rolled_off(samples), "noise.dat") == \
        pytest.approx(2 * expected, rel=1e-6)
    with pytest.raises(ch.CharacteriseError, match="sweep"):
        ch.noise_on_grid(samples[samples < 39e9], white_and_rolled_off(samples[samples < 39e9]), "noise.dat")
    with pytest.raises(ch.CharacteriseError, match="negative"):
        ch.noise_on_grid(samples, -white_and_rolled_off(samples), "noise.dat")
    sparse = numpy.append(samples[:-1:3], samples[-1])
    with pytest.raises(ch.CharacteriseError, match="points"):
        ch.noise_on_grid(sparse, white_and_rolled_off(sparse), "noise.dat")


def test_clock_deck_stops_after_the_edges_it_measures(tmp_path):
    text, _ = ch.clock_deck(bare_corner(tmp_path), tmp_path / "dfe_bare.sp")
    stop = float(re.search(r"^tran 1p (\S+) 0 2p$", text, re.M).group(1))
    assert stop == pytest.approx(ch.CLOCK_STOP)
    # half a UI past the last rise that is measured, and short of the next rise
    last_rise = ch.CLOCK_PHASE + (ch.CLOCK_EDGES - 1) * 2 * ch.UI
    assert last_rise + ch.UI / 2 < stop < last_rise + 2 * ch.UI


def test_ngspice_sweeps_cover_the_grid(tmp_path):
    corner = bare_corner(tmp_path)
    deck = ["* rc", "v1 in 0 dc 0 ac 1", "r1 in out 1k", "c1 out 0 10f", ".control", "set wr_singlescale",
            f"ac {ch.log_sweep(ch.AC_PER_DECADE)}", "wrdata ac.dat v(out)", "destroy all",
            f"noise v(out) v1 {ch.log_sweep(ch.NOISE_PER_DECADE, 40e9 * 10 ** (1 / ch.NOISE_PER_DECADE))}",
            "setplot noise1", "wrdata noise.dat onoise_spectrum", f"echo {ch.END_MARK}", ".endc", ".end"]
    ch.run_deck(corner, "rc", "\n".join(deck) + "\n", ["ac.dat", "noise.dat"])
    ac = numpy.loadtxt(tmp_path / "ac.dat")
    whole, _ = ch.response_on_grid(ac[:, 0], ac[:, 1] + 1j * ac[:, 2], "ac.dat")
    grid = ch.GRID_STEP * numpy.arange(1, ch.GRID_POINTS + 1)
    assert whole == pytest.approx(1 / (1 + 2j * math.pi * grid * 1e3 * 10e-15), rel=1e-6)
    noise = numpy.loadtxt(tmp_path / "noise.dat")
    assert ch.noise_on_grid(noise[:, 0], noise[:, 1], "noise.dat") > 0


def test_print_values():
    assert ch.read_values(CASES / "characterise_print.txt", ["out"]) == {"out": pytest.approx(-5.58856e-2)}
    with pytest.raises(ch.CharacteriseError):
        ch.read_values(CASES / "characterise_print_garbled.txt", ["out"])
    with pytest.raises(ch.CharacteriseError):
        ch.read_values(CASES / "characterise_print.txt", ["out", "other"])


def test_print_repeated(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_values(write(tmp_path / "p.txt", "out = 1\nout = 2\n"), ["out"])


def test_log_checks():
    assert ch.log_problems((CASES / "characterise_clean.log").read_text()) == []
    problems = ch.log_problems((CASES / "characterise_failed.log").read_text())
    assert any("aborted" in line for line in problems)
    assert any("no such vector" in line for line in problems)


def test_header_figures():
    text = (".include /models/7nm_SS.pm\n.temp -10\n.param vdd=0.665\n"
            ".param res_scale=1.15\n.param cap_scale=1.1\n.param wire_scale=2.0\n")
    figures = ch.header_figures(text)
    assert figures["temp"] == -10 and figures["vdd"] == 0.665 and figures["wire_scale"] == 2.0
    assert figures["process"] == "ss"
    with pytest.raises(ch.CharacteriseError):
        ch.header_figures(text + ".temp 25\n")


# measurements

@pytest.mark.parametrize("ohm, farad", [(50.0, 2e-13), (100.0, 1.5e-13), (25.0, 0.0)])
def test_pad_fit(ohm, farad):
    frequency = ch.GRID_STEP * numpy.arange(1, 2001)
    admittance = 1 / ohm + 2j * math.pi * frequency * farad
    fitted_ohm, fitted_farad, error = ch.fit_pad_load(frequency, admittance)
    assert fitted_ohm == pytest.approx(ohm, rel=1e-6)
    assert fitted_farad == pytest.approx(farad, rel=1e-6, abs=1e-20)
    assert error < 1e-9


def test_pad_fit_series_network():
    # 50 ohm in series with 2 pF, beside 150 fF: near 50 ohm and 150 fF above a few GHz
    frequency = ch.GRID_STEP * numpy.arange(1, 2001)
    omega = 2 * math.pi * frequency
    admittance = 1 / (50 + 1 / (1j * omega * 2e-12)) + 1j * omega * 150e-15
    ohm, farad, error = ch.fit_pad_load(frequency[frequency > 2e9], admittance[frequency > 2e9])
    assert ohm == pytest.approx(50, rel=0.1)
    assert farad == pytest.approx(150e-15, rel=0.1)


def test_pad_fit_refuses_negative():
    frequency = ch.GRID_STEP * numpy.arange(1, 101)
    with pytest.raises(ch.CharacteriseError):
        ch.fit_pad_load(frequency, -0.02 + 0j * frequency)


def test_boost():
    frequency = ch.GRID_STEP * numpy.arange(1, ch.GRID_POINTS + 1)
    response = numpy.where(frequency < 1e9, 0.25, 1.0) + 0j
    boost, low, high = ch.boost_db(frequency, response)
    assert boost == pytest.approx(20 * math.log10(4))
    assert low == pytest.approx(20 * math.log10(0.25))
    assert high == pytest.approx(0.0)


def test_boost_extremes_both_orders():
    boosts = {(0, 7): (15.6, -16.6, -1.0), (3, 0): (-1.1, -0.1, -1.2), (0, 4): (4.6, -5.4, -0.8)}
    assert ch.boost_extremes(boosts) == ((0, 7), (3, 0))
    assert ch.boost_extremes(dict(reversed(list(boosts.items())))) == ((0, 7), (3, 0))
    with pytest.raises(ch.CharacteriseError):
        ch.boost_extremes({})


def test_noise_rms():
    frequency = numpy.linspace(1e7, 4e10, 2000)
    density = numpy.full_like(frequency, 10e-9)
    assert ch.noise_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(4e10 - 1e7))
    with pytest.raises(ch.CharacteriseError):
        ch.noise_rms(frequency[::-1], density)
    with pytest.raises(ch.CharacteriseError):
        ch.noise_rms(frequency, -density)


def tap_outputs(lsb, offset=1e-3):
    return {(code, decision): offset - (2 * decision - 1) * code * lsb
            for code in ch.TAP_CODES for decision in (0, 1)}


def test_tap_lsb():
    lsb, residual = ch.tap_lsb(tap_outputs(3.1e-3))
    assert lsb == pytest.approx(3.1e-3)
    assert residual < 1e-12


def test_tap_sign_reversed():
    with pytest.raises(ch.CharacteriseError):
        ch.tap_lsb(tap_outputs(-3.1e-3))


def test_tap_missing_decision():
    outputs = tap_outputs(3e-3)
    del outputs[(16, 0)]
    with pytest.raises(ch.CharacteriseError):
        ch.tap_lsb(outputs)


def test_slope_per_lsb():
    assert ch.slope_per_lsb(48.0, 0.0, -48.0, "trim") == pytest.approx(3.0)
    with pytest.raises(ch.CharacteriseError):
        ch.slope_per_lsb(-48.0, 0.0, 48.0, "trim")
    with pytest.raises(ch.CharacteriseError):
        ch.slope_per_lsb(48.0, 0.0, -10.0, "trim")


def comparator(thresholds, calls=None):
    def evaluate(levels):
        if calls is not None:
            calls.append(dict(levels))
        return {case: level >= thresholds[case if isinstance(case, str) else case[0]]
                for case, level in levels.items()}
    return evaluate


def ends_first(decide, guess, width, resolution):
    """Bisection that decides the ends of its bracket before halving it, widening it until it holds."""
    low, high, span = guess - width, guess + width, width
    while decide(low) or not decide(high):
        if decide(low):
            low -= 2 * span
        if not decide(high):
            high += 2 * span
        span *= 2
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def test_bisection_known():
    thresholds = {"a": 3.3e-3, "b": -12.7e-3, "c": 47.9e-3}
    calls = []
    found = ch.bisect_thresholds(comparator(thresholds, calls), {"a": 0.0, "b": 0.0, "c": 44.8e-3},
                                 8e-3, 1e-4)
    for case, value in thresholds.items():
        assert found[case] == pytest.approx(value, abs=1e-4)
    # b lies outside its first bracket, so it is halved a second time after the bracket is widened
    assert len(calls) < 20


@pytest.mark.parametrize("threshold", [3.3e-3, -0.26e-3, 7.9e-3, -7.95e-3, 12.7e-3, -30.1e-3, 8e-3, -8e-3])
def test_bisection_matches_deciding_the_ends_first(threshold):
    found = ch.bisect_thresholds(comparator({"a": threshold}), {"a": 0.0}, 8e-3, 5e-4)
    assert found["a"] == ends_first(lambda level: level >= threshold, 0.0, 8e-3, 5e-4)


def test_bisection_decides_no_end_that_it_left():
    calls = []
    ch.bisect_thresholds(comparator({"a": 3.3e-3, "b": -5.1e-3}, calls), {"a": 0.0, "b": 0.0}, 8e-3, 5e-4)
    assert all(isinstance(key, str) for call in calls for key in call)
    assert sum(len(call) for call in calls) == 10


@pytest.mark.parametrize("threshold, end", [(7.9e-3, "high"), (-7.95e-3, "low")])
def test_bisection_decides_an_end_it_never_left(threshold, end):
    calls = []
    ch.bisect_thresholds(comparator({"a": threshold}, calls), {"a": 0.0}, 8e-3, 5e-4)
    assert [key for call in calls for key in call if not isinstance(key, str)] == [("a", end)]


@pytest.mark.parametrize("threshold, guess", [(103.675e-3, 153.3e-3), (3.3e-3, 0.0), (-7.95e-3, 0.0),
                                              (-40.2e-3, 8.1e-3), (61.0e-3, 60.9e-3)])
def test_bisection_with_the_ends_first_finds_the_same_threshold(threshold, guess):
    calls = []
    first = ch.bisect_thresholds(comparator({"a": threshold}, calls), {"a": guess}, 8e-3, 5e-4, ends_first=True)
    assert first["a"] == ch.bisect_thresholds(comparator({"a": threshold}), {"a": guess}, 8e-3, 5e-4)["a"]
    assert first["a"] == pytest.approx(ends_first(lambda level: level >= threshold, guess, 8e-3, 5e-4), abs=1e-12)
    # no level is decided twice
    levels = [round(level, 12) for call in calls for level in call.values()]
    assert len(levels) == len(set(levels))


def test_bisection_with_the_ends_first_saves_decisions_on_a_poor_guess():
    counts = {}
    for order in (False, True):
        calls = []
        ch.bisect_thresholds(comparator({"a": 103.675e-3}, calls), {"a": 153.3e-3}, 8e-3, 5e-4, ends_first=order)
        counts[order] = sum(len(call) for call in calls)
    assert counts[True] == 11 and counts[False] == 17


def test_bisection_inverted():
    def evaluate(levels):
        return {case: level < 0.0 for case, level in levels.items()}
    with pytest.raises(ch.CharacteriseError):
        ch.bisect_thresholds(evaluate, {"a": 0.0}, 8e-3, 1e-4)


def test_bisection_out_of_reach():
    with pytest.raises(ch.CharacteriseError):
        ch.bisect_thresholds(comparator({"a": 5.0}), {"a": 0.0}, 8e-3, 1e-4)


def square(time, first_rise, period, edge, invert=False):
    phase = numpy.mod(time - first_rise + edge / 2, period)
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - period / 2) / edge, 0, 1)
    value = numpy.where(time < first_rise - edge / 2, 0.0, rising - falling)
    return 0.7 * (1 - value if invert else value)


def test_edge_delay_known():
    time = numpy.arange(0, 600e-12, 0.25e-12)
    source = square(time, 100e-12, 160e-12, 25e-12)
    target = square(time, 122.5e-12, 160e-12, 12e-12)
    delay = ch.edge_delay(time, source, target, 0.35, 180e-12, 160e-12)
    assert delay == pytest.approx(22.5e-12, abs=0.1e-12)


def test_edge_delay_swapped():
    time = numpy.arange(0, 600e-12, 0.25e-12)
    source = square(time, 100e-12, 160e-12, 25e-12)
    target = square(time, 122.5e-12, 160e-12, 12e-12, invert=True)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delay(time, source, target, 0.35, 180e-12, 160e-12)


def test_edge_delay_too_long():
    time = numpy.arange(0, 800e-12, 0.25e-12)
    source = square(time, 100e-12, 160e-12, 25e-12)
    target = square(time, 185e-12, 160e-12, 12e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_delay(time, source, target, 0.35, 50e-12, 160e-12)


def test_rise_time_known():
    time = numpy.arange(0, 400e-12, 0.1e-12)
    value = square(time, 100e-12, 160e-12, 20e-12)
    assert ch.rise_time(time, value, 0.07, 0.63, 0.35, 0.0) == pytest.approx(16e-12, abs=0.1e-12)


def test_rise_time_with_foot_bump():
    time = numpy.arange(0, 400e-12, 0.1e-12)
    value = square(time, 100e-12, 160e-12, 20e-12)
    value = value + 0.1 * numpy.exp(-((time - 60e-12) / 3e-12) ** 2)
    assert ch.rise_time(time, value, 0.07, 0.63, 0.35, 0.0) == pytest.approx(16e-12, abs=0.1e-12)


def test_pulse_figures():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    pulse = 0.13 * numpy.exp(-((time - 2.1e-9) / 40e-12) ** 2)
    ratio, gap, peak, model_peak = ch.pulse_figures(time, pulse, 0.5 * pulse, time, pulse / 0.95)
    assert ratio == pytest.approx(2.0)
    assert gap == pytest.approx(5.0, abs=0.01)
    assert peak == pytest.approx(0.13, rel=1e-3)
    ratio, _, _, _ = ch.pulse_figures(time, 0.9 * pulse, 0.5 * pulse, time, pulse)
    assert ratio == pytest.approx(1.8)
    # the worst gap, whichever side of the model it lies
    _, gap, _, _ = ch.pulse_figures(time, pulse, 0.5 * pulse, time, pulse * 1.1)
    assert gap == pytest.approx(100 * 0.1 / 1.1, abs=0.01)
    with pytest.raises(ch.CharacteriseError):
        ch.pulse_figures(time, -pulse, pulse, time, pulse)


# decks

def test_dfe_without_dacs(tmp_path):
    corner = ch.Corner("tt", "tt", tmp_path / "h", tmp_path / "c", tmp_path, 0.7, 25.0, 1.0, 1.0, 1.0)
    text = ch.dfe_without_dacs(corner).read_text()
    assert ".subckt dfe_bare " in text
    assert "slicer_trim" not in text and "margin_dac" not in text
    assert text.count("sa_slicer") == 4


def test_slicer_nodesets():
    values = {"inp_s0": 0.55, "xslicer_s0.outp": 0.7, "vdd": 0.7, "n.xslicer_s0.n1#t": 0.3,
              "inp_s1": 0.5}
    lines = ch.slicer_nodesets(values, {"s0l": "s0", "s0h": "s0"})
    assert ".nodeset v(inp_s0l)=5.500000e-01" in lines
    assert ".nodeset v(xslicer_s0h.outp)=7.000000e-01" in lines
    assert ".nodeset v(vdd)=7.000000e-01" in lines
    assert not any("#" in line or "s1" in line for line in lines)


def test_code_alters():
    lines = ch.code_alters(0.7, 2, 5)
    assert lines == ["alter vpole0 dc = 0", "alter vpole1 dc = 0.7", "alter vmix0 dc = 0.7",
                     "alter vmix1 dc = 0", "alter vmix2 dc = 0.7"]


def test_write_params_is_whole(tmp_path):
    target = tmp_path / "tt.json"
    ch.write_params(model_params.example("tt"), target)
    assert model_params.load(target).corner == "tt"
    broken = model_params.example("tt")
    broken.tap_mv_per_lsb = float("nan")
    with pytest.raises(ValueError):
        ch.write_params(broken, tmp_path / "broken.json")
    assert not (tmp_path / "broken.json").exists()


# runner, on a two-resistor deck

def divider_deck(control):
    return "\n".join(["* divider", "v1 in 0 1", "r1 in out 1k", "r2 out 0 1k", ".control", *control,
                      ".endc", ".end"]) + "\n"


def bare_corner(tmp_path):
    return ch.Corner("tt", "tt", tmp_path / "h", tmp_path / "c", tmp_path, 0.7, 25.0, 1.0, 1.0, 1.0)


def test_run_deck_passes(tmp_path):
    corner = bare_corner(tmp_path)
    ch.run_deck(corner, "divider", divider_deck(["op", "print v(out) > out.txt", f"echo {ch.END_MARK}"]),
                ["out.txt"])
    assert ch.read_values(tmp_path / "out.txt", ["v(out)"])["v(out)"] == pytest.approx(0.5)


def test_run_deck_counts_iterations_and_time_points(tmp_path):
    ch.DECK_COUNTS.clear()
    corner = bare_corner(tmp_path)
    ch.run_deck(corner, "divider", divider_deck(["op", "print v(out) > out.txt", f"echo {ch.END_MARK}"]),
                ["out.txt"])
    iterations, points = ch.DECK_COUNTS["divider"]
    assert iterations >= 1 and points == 0
    ch.run_deck(corner, "divider_tran", divider_deck(["tran 1p 50p 0 1p", "wrdata out.txt v(out)",
                                                      f"echo {ch.END_MARK}"]), ["out.txt"])
    # 50 ps at a 1 ps maximum step
    assert 50 <= ch.DECK_COUNTS["divider_tran"][1] <= 80


def test_deck_counts_known_and_missing():
    log = "Total iterations = 716\n\nTransient timepoints = 197\ncharacterise_end\n"
    assert ch.deck_counts(log, "x.log") == (716, 197)
    for broken in ("Total iterations = 716\n", "Transient timepoints = 197\n", log + log,
                   log.replace("716", "seven")):
        with pytest.raises(ch.CharacteriseError, match="count"):
            ch.deck_counts(broken, "x.log")


def test_counts_by_group():
    counts = {"slicer_0_s1": (290, 104), "slicer_op_s1": (772, 0), "pulse_p0m4_800": (1850, 785),
              "pulse_p3m0_400": (1800, 780), "tap_wave": (6000, 1932)}
    assert ch.counts_by_group(counts) == {"slicer": (1062, 104), "pulse": (3650, 1565), "tap_wave": (6000, 1932)}


@pytest.mark.parametrize("control", [
    ["op", "print v(out) > out.txt"],                                   # no end mark
    ["op", f"echo {ch.END_MARK}"],                                      # no output file
])
def test_run_deck_fails(tmp_path, control):
    with pytest.raises(ch.CharacteriseError):
        ch.run_deck(bare_corner(tmp_path), "divider", divider_deck(control), ["out.txt"])


def test_missing_vector_fails(tmp_path):
    # ngspice writes its complaint into the redirected file and exits 0, so the parser catches it
    with pytest.raises(ch.CharacteriseError):
        ch.run_deck(bare_corner(tmp_path), "divider",
                    divider_deck(["op", "print v(nowhere) > out.txt", f"echo {ch.END_MARK}"]), ["out.txt"])
        ch.read_values(tmp_path / "out.txt", ["v(nowhere)"])


# large-signal gain and threshold codes

def test_compression_coefficient_recovers_a_known_cubic():
    a = 4.0
    peaks = [0.10, 0.12, 0.15]
    measured = [p * (1 - a * p**2) for p in peaks]
    assert ch.compression_coefficient(peaks, measured) == pytest.approx(a, rel=1e-9)
    # twice the shortfall gives twice the coefficient
    doubled = [p * (1 - 2 * a * p**2) for p in peaks]
    assert ch.compression_coefficient(peaks, doubled) == pytest.approx(2 * a, rel=1e-9)
    # a transistor pulse larger than the model's is an expansion, a negative coefficient
    assert ch.compression_coefficient([0.1], [0.102]) < 0


def test_compression_refuses_bad_peaks():
    with pytest.raises(ch.CharacteriseError):
        ch.compression_coefficient([], [])
    with pytest.raises(ch.CharacteriseError):
        ch.compression_coefficient([0.1, -0.1], [0.1, -0.1])


def test_compressed_scales_the_response_by_its_gain():
    response = numpy.array([1 + 1j, 2.0])
    assert ch.compressed(response, 0.1, 5.0) == pytest.approx(response * 0.95)
    with pytest.raises(ch.CharacteriseError):
        ch.compressed(response, 0.5, 5.0)


@pytest.mark.parametrize("text, expected", [("e,-2,61", ("e", -2, 61)), ("i,5,0", ("i", 5, 0)),
                                            ("e,0,127", ("e", 0, 127)), ("e,1,-127", ("e", 1, -127))])
def test_threshold_codes_are_parsed(text, expected):
    assert ch.parse_threshold(text) == expected


@pytest.mark.parametrize("text", ["q,0,0", "e,0", "e,x,1", "e,32,0", "e,0,128", "e,0,-128", "i,0,3", ""])
def test_bad_threshold_codes_fail(text):
    with pytest.raises(ch.CharacteriseError):
        ch.parse_threshold(text)


# tap waveform in time

def true_wave(time):
    """A tap that starts 20 ps after the clock crossing and settles with a small overshoot."""
    rise = numpy.clip((time - 20e-12) / 25e-12, 0.0, 1.0)
    return rise + 0.05 * numpy.sin(numpy.pi * rise) * (time < 60e-12)


def tap_wave_table(vdd=0.7, step_v=0.05, delay=25e-12, decisions=None, stop=None, wave=true_wave):
    """The deck's table for slots decided as the events force them, the taps following `wave`."""
    _, wanted = ch.tap_wave_levels()
    wanted = {**wanted, **(decisions or {})}
    count = max(wanted) + 4
    slots = {slot: wanted.get(slot, 1) for slot in range(count)}
    stop = stop or ch.TAP_WAVE_PHASE + count * ch.UI
    time = numpy.arange(0.0, stop, 0.25e-12)
    crossing = {slot: ch.TAP_WAVE_PHASE + delay + slot * ch.UI for slot in slots}
    # 10 ps edges, rising at the even slots' crossings
    phase = numpy.mod(time - ch.TAP_WAVE_PHASE - delay + ch.UI / 2, 2 * ch.UI) - ch.UI / 2
    clock_i = vdd * numpy.clip(0.5 + numpy.minimum(phase, ch.UI - phase) / 10e-12, 0.0, 1.0)
    clock_ib = vdd - clock_i

    outputs = {0: numpy.full(len(time), -vdd), 1: numpy.full(len(time), -vdd)}
    summers = {0: 0.02 * numpy.sin(2 * numpy.pi * time / 160e-12), 1: 0.02 * numpy.sin(2 * numpy.pi * time / 160e-12)}
    for parity in (0, 1):
        own = [slot for slot in slots if slot % 2 == parity]
        level = 2 * slots[own[0]] - 1
        outputs[parity][:] = vdd * level
        # the other summer carries -step_v times this slicer's decision
        summers[1 - parity] -= step_v * level
        for before, slot in zip(own, own[1:]):
            change = (2 * slots[slot] - 1) - (2 * slots[before] - 1)
            outputs[parity] += vdd * change * (time > crossing[slot] + 20e-12)
            summers[1 - parity] -= step_v * change * wave(time - crossing[slot])
    return numpy.column_stack([time, clock_i, clock_ib, summers[0], summers[1], outputs[0], outputs[1]])


def test_tap_wave_levels_force_each_event():
    levels, decisions = ch.tap_wave_levels()
    for slot, slicer, decision in ch.TAP_WAVE_EVENTS:
        assert slicer == ("i" if slot % 2 == 0 else "q")
        assert levels[slot] == 0.0 and levels[slot + 1] == ch.TAP_WAVE_LEVEL and levels[slot + 2] == 0.0
        assert decisions[slot] == decision and decisions[slot - 1] == decisions[slot - 2] == 1 - decision
        assert levels[slot - 1] == levels[slot - 2] == (ch.TAP_WAVE_LEVEL if decision == 0 else -ch.TAP_WAVE_LEVEL)
    assert sorted(decision for _, _, decision in ch.TAP_WAVE_EVENTS) == [0, 0, 1, 1]


def test_tap_wave_recovers_a_known_waveform():
    grid, waves, steps = ch.tap_wave_from_table(tap_wave_table(), 0.7)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(ch.TAP_WAVE_SPAN)
    for direction in ("q_to_i", "i_to_q"):
        assert numpy.max(numpy.abs(waves[direction] - true_wave(grid))) < 2e-3
        assert steps[direction] == pytest.approx(0.05, rel=1e-3)
    rise, entry = ch.settle_times(grid, waves["q_to_i"])
    # 90 % at 20 + 0.9 * 25 ps less the overshoot's share, and the overshoot stays inside 10 %
    assert 39e-12 < rise < 42.5e-12 and entry == pytest.approx(rise, abs=0.01e-12)


def test_tap_wave_with_a_reversed_tap_fails():
    with pytest.raises(ch.CharacteriseError, match="reversed"):
        ch.tap_wave_from_table(tap_wave_table(step_v=-0.05), 0.7)


def test_tap_wave_with_a_wrong_decision_fails():
    with pytest.raises(ch.CharacteriseError, match="slot 4"):
        ch.tap_wave_from_table(tap_wave_table(decisions={4: 1}), 0.7)


def test_tap_wave_stopped_early_fails():
    with pytest.raises(ch.CharacteriseError, match="stopped"):
        ch.tap_wave_from_table(tap_wave_table(stop=ch.TAP_WAVE_PHASE + 21 * ch.UI), 0.7)


def test_tap_wave_with_a_clock_missing_fails():
    table = tap_wave_table()
    table[:, 2] = 0.0
    with pytest.raises(ch.CharacteriseError, match="clock crossing"):
        ch.tap_wave_from_table(table, 0.7)


def test_settle_times_known_ramp_and_ring():
    grid = numpy.arange(0.0, 160.5e-12, 1e-12)
    ramp = numpy.clip((grid - 30e-12) / 20e-12, 0.0, 1.0)
    assert ch.settle_times(grid, ramp) == pytest.approx((48e-12, 48e-12))
    # a ring that leaves the band again after 90 %
    ring = ramp + 0.15 * numpy.exp(-(grid - 70e-12) ** 2 / (5e-12) ** 2)
    rise, entry = ch.settle_times(grid, ring)
    assert rise == pytest.approx(48e-12) and entry == pytest.approx(70e-12 + 5e-12 * math.sqrt(math.log(1.5)), abs=0.2e-12)
    with pytest.raises(ch.CharacteriseError, match="settle"):
        ch.settle_times(grid, 0.5 * ramp)


def test_slower_wave_in_both_orders():
    grid = numpy.arange(0.0, 160.5e-12, 1e-12)
    early = numpy.clip((grid - 20e-12) / 20e-12, 0.0, 1.0)
    late = numpy.clip((grid - 30e-12) / 20e-12, 0.0, 1.0)
    assert ch.slower_wave(grid, {"q_to_i": early, "i_to_q": late})[0] == "i_to_q"
    assert ch.slower_wave(grid, {"q_to_i": late, "i_to_q": early})[0] == "q_to_i"


def test_tap_wave_deck_has_the_parts(tmp_path):
    corner = ch.Corner(name="tt", process="tt", header=tmp_path / "h.spice", cells=tmp_path / "c.spice",
                       run_dir=tmp_path, vdd=0.7, temp_c=25.0, res_scale=1.0, cap_scale=1.0, wire_scale=1.0)
    text, outputs = ch.tap_wave_deck(corner)
    assert outputs == ["tap_wave.dat"]
    assert "xclk ckp ckn ck_i ck_ib" in text and " dfe\n" in text and "uic" in text
    # code 16 on the tap magnitude, sign 0
    assert "xdfe ctlep ctlen ck_i ck_ib 0 0 0 0 vdd 0 " in text


def test_tap_wave_deck_at_another_drive(tmp_path):
    corner = ch.Corner("tt", "tt", tmp_path / "h", tmp_path / "c", tmp_path, 0.7, 25.0, 1.0, 1.0, 1.0)
    text, outputs = ch.tap_wave_deck(corner, 2, 0.2, "tap_wave_retry1")
    assert outputs == ["tap_wave_retry1.dat"] and "wrdata tap_wave_retry1.dat" in text
    assert "xdfe ctlep ctlen ck_i ck_ib 0 vdd 0 0 0 0 " in text
    source = text.split("bx x 0 v = pwl(time, ")[1].split(")")[0].replace("\n+", " ").split(",")
    assert {float(value) for value in source[1::2]} == {0.0, 0.2, -0.2}
    for code, level in ((0, 0.1), (32, 0.1), (4, 0.0), (4, ch.TAP_WAVE_LEVEL_MAX + 0.01)):
        with pytest.raises(ch.CharacteriseError, match="no deck"):
            ch.tap_wave_deck(corner, code, level)


def test_tap_wave_deck_has_no_pwl_source(tmp_path):
    text, _ = ch.tap_wave_deck(bare_corner(tmp_path))
    assert "pwl(" in text
    for line in text.splitlines():
        assert not (line[:1].lower() in "vi" and "pwl" in line.lower()), line


def test_smooth_pwl_follows_the_points_and_holds_the_last(tmp_path):
    points = [(0.0, 0.0), (20e-12, 0.0), (35e-12, 0.7), (60e-12, 0.7), (70e-12, 0.2)]
    deck = ["* smooth pwl", ch.smooth_pwl("bsource", "in", "0", points), "rload in 0 1k",
            ch.smooth_pwl("bcurrent", "0", "out", [(0.0, 0.0), (10e-12, 2e-3)], "i"), "rout out 0 100",
            ".control", "set wr_singlescale", "tran 1p 200p 0 1p", "wrdata pwl.dat v(in) v(out)",
            f"echo {ch.END_MARK}", ".endc", ".end"]
    ch.run_deck(bare_corner(tmp_path), "pwl", "\n".join(deck) + "\n", ["pwl.dat"])
    table = numpy.loadtxt(tmp_path / "pwl.dat")
    time = table[:, 0]
    expected = numpy.interp(time, *zip(*points))
    assert table[:, 1] == pytest.approx(expected, abs=1e-9)
    # held after the last point, where pwl() on its own would go on falling
    assert table[time > 100e-12, 1] == pytest.approx(0.2, abs=1e-9)
    assert table[time > 50e-12, 2] == pytest.approx(0.2, abs=1e-9)


def test_tap_wave_levels_scale_with_the_level():
    levels, decisions = ch.tap_wave_levels(0.2)
    standard, same = ch.tap_wave_levels()
    assert decisions == same
    assert numpy.allclose(levels, numpy.array(standard) * 0.2 / ch.TAP_WAVE_LEVEL)


def test_tap_force_deck_has_the_parts(tmp_path):
    corner = ch.Corner("tt", "tt", tmp_path / "h", tmp_path / "c", tmp_path, 0.7, 25.0, 1.0, 1.0, 1.0)
    text, outputs = ch.tap_force_deck(corner, tmp_path / "dfe_bare.sp")
    assert sorted((sign, decision) for sign, decision, _ in outputs) == [(-1, 0), (-1, 1), (1, 0), (1, 1)]
    assert text.count("\nop\n") == 4 and " dfe_bare\n" in text and "rctp ctp_src ctlep {470*res_scale}" in text
    assert f"alter vx dc = {ch.TAP_WAVE_LEVEL}" in text and f"alter vx dc = {-ch.TAP_WAVE_LEVEL}" in text
    assert "xdfe ctlep ctlen ck_i ck_ib 0 0 0 0 vdd 0 " in text
    assert instance_nodes(text.splitlines(), "xdfe") == [dfe_port_count()]


def summer_outputs(gain, tap, level=ch.TAP_WAVE_LEVEL, offset=0.013):
    """I summer outputs at input +/- level after a Q decision of 1 or 0."""
    return {(sign, decision): offset + sign * gain * level - (1 if decision else -1) * tap
            for sign in (1, -1) for decision in (0, 1)}


def test_summer_at_drive_known_answers():
    assert ch.summer_at_drive(summer_outputs(1.8, 0.055)) == pytest.approx((1.8, 0.055))
    assert ch.summer_at_drive(summer_outputs(0.1, 0.0586)) == pytest.approx((0.1, 0.0586))


def test_summer_at_drive_reversed_or_missing_fails():
    with pytest.raises(ch.CharacteriseError, match="reversed"):
        ch.summer_at_drive(summer_outputs(1.8, -0.055))
    with pytest.raises(ch.CharacteriseError, match="not positive"):
        ch.summer_at_drive(summer_outputs(-0.1, 0.055))
    outputs = summer_outputs(1.8, 0.055)
    del outputs[(-1, 0)]
    with pytest.raises(ch.CharacteriseError, match="both"):
        ch.summer_at_drive(outputs)


def test_tap_wave_drive_keeps_the_code_while_the_level_fits():
    # forced output 3 times a 55.8 mV tap at gain 1.814
    assert ch.tap_wave_drive(1.814, 0.0558, 3.0) == (16, pytest.approx(3 * 0.0558 / 1.814))
    # never weaker than the first try
    assert ch.tap_wave_drive(4.0, 0.05, 3.0) == (16, ch.TAP_WAVE_LEVEL)


def test_tap_wave_drive_lowers_the_code_for_a_weak_summer():
    # gain 0.1003: 3 times one LSB (3.66 mV) needs 110 mV, so code 2 fits under 300 mV and code 3 does not
    code, level = ch.tap_wave_drive(0.1003, 0.05862, 3.0)
    assert code == 2 and level == pytest.approx(3 * 2 * 0.05862 / 16 / 0.1003)
    assert ch.tap_wave_drive(0.1003, 0.05862, 6.0)[0] == 1
    with pytest.raises(ch.CharacteriseError, match="cannot force"):
        ch.tap_wave_drive(0.03, 0.05862, 6.0)


class TapWaveRuns:
    """measure() of tap_wave_tries, handing out tables in turn and noting each drive."""

    def __init__(self, *tables):
        self.tables = list(tables)
        self.calls = []

    def __call__(self, code, level, name):
        self.calls.append((code, level, name))
        return self.tables.pop(0)


def no_summer():
    raise AssertionError("the summer was measured although the first try passed")


def test_tap_wave_tries_first_drive_is_the_standard_one():
    runs = TapWaveRuns(tap_wave_table())
    grid, waves, steps, drive = ch.tap_wave_tries(runs, no_summer, 0.7)
    assert runs.calls == [(ch.TAP_WAVE_CODE, ch.TAP_WAVE_LEVEL, "tap_wave")]
    assert (drive.code, drive.level, drive.tries, drive.gain) == (ch.TAP_WAVE_CODE, ch.TAP_WAVE_LEVEL, 1, None)
    expected = ch.tap_wave_from_table(tap_wave_table(), 0.7)
    assert numpy.array_equal(grid, expected[0])
    for direction in waves:
        assert numpy.array_equal(waves[direction], expected[1][direction])
        assert steps[direction] == expected[2][direction]


def test_tap_wave_tries_again_from_the_summer_gain():
    runs = TapWaveRuns(tap_wave_table(decisions={4: 1}), tap_wave_table(step_v=0.007))
    asked = []

    def summer():
        asked.append(1)
        return 0.1003, 0.05862

    grid, waves, steps, drive = ch.tap_wave_tries(runs, summer, 0.7)
    assert asked == [1]
    level = 3 * 2 * 0.05862 / 16 / 0.1003
    assert runs.calls == [(16, ch.TAP_WAVE_LEVEL, "tap_wave"), (2, pytest.approx(level), "tap_wave_retry1")]
    assert (drive.code, drive.tries, drive.gain, drive.tap) == (2, 2, 0.1003, 0.05862)
    assert drive.level == pytest.approx(level)
    assert steps["q_to_i"] == pytest.approx(0.007, rel=1e-3)
    assert numpy.max(numpy.abs(waves["i_to_q"] - true_wave(grid))) < 2e-3


def test_tap_wave_tries_all_failing_raise():
    runs = TapWaveRuns(*[tap_wave_table(decisions={4: 1}) for _ in range(3)])
    with pytest.raises(ch.CharacteriseError, match="not taken in 3 tries") as error:
        ch.tap_wave_tries(runs, lambda: (0.1003, 0.05862), 0.7)
    assert [code for code, _, _ in runs.calls] == [16, 2, 1]
    assert "slot 4" in str(error.value) and not isinstance(error.value, ch.ForcedDecisionError)


def test_tap_wave_tries_stop_when_no_drive_is_left():
    runs = TapWaveRuns(*[tap_wave_table(decisions={9: 1}) for _ in range(2)])
    with pytest.raises(ch.CharacteriseError, match="cannot force.*slot 9"):
        ch.tap_wave_tries(runs, lambda: (0.04, 0.05862), 0.7)
    assert [code for code, _, _ in runs.calls] == [16, 1]


def test_tap_wave_tries_never_retry_a_reversed_tap():
    runs = TapWaveRuns(tap_wave_table(step_v=-0.05))
    with pytest.raises(ch.CharacteriseError, match="reversed"):
        ch.tap_wave_tries(runs, no_summer, 0.7)
    runs = TapWaveRuns(tap_wave_table(decisions={4: 1}), tap_wave_table(step_v=-0.007))
    with pytest.raises(ch.CharacteriseError, match="reversed"):
        ch.tap_wave_tries(runs, lambda: (0.1003, 0.05862), 0.7)
    assert len(runs.calls) == 2


def test_slicer_copy_clock_inverters_have_junctions():
    lines = [line for line in ch.slicer_copy("s0", "i", 0, 0, 0.0, 0.7) if line.startswith("nck")]
    assert len(lines) == 4
    for line in lines:
        fins = int(line.split("nfin=")[1].split()[0])
        assert f"asej={{{fins} * 27n * 34n}} adej={{{fins} * 27n * 34n}}" in line
        assert f"psej={{2 * ({fins} * 27n + 34n)}} pdej={{2 * ({fins} * 27n + 34n)}}" in line


def dfe_port_count():
    text = (ch.ROOT / "netlist" / "dfe.sp").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt dfe "))
    return len(header.split()) - 2


def instance_nodes(lines, name):
    found = [line.replace("\n+", " ").split() for line in "\n".join(lines).replace("\n+", " ").splitlines()
             if line.lower().startswith(f"{name} ")]
    assert found, f"no {name} line"
    return [len(words) - 2 for words in found]


def test_every_dfe_instance_matches_the_level_ports(tmp_path):
    corner = ch.Corner("tt", "tt", tmp_path / "h", tmp_path / "c", tmp_path, 0.7, 25.0, 1.0, 1.0, 1.0)
    ports = dfe_port_count()
    assert ports == 4 + 6 + 3 * 6 + 8 + 9
    assert instance_nodes(ch.front_end_lines(corner, "dfe", "ac"), "xdfe") == [ports]
    assert instance_nodes(ch.clock_deck(corner, tmp_path / "dfe_bare.sp")[0].splitlines(), "xdfe") == [ports]
    assert instance_nodes(ch.tap_wave_deck(corner)[0].splitlines(), "xdfe") == [ports]


def test_corner_setup_reads_signoff_inputs_and_fails_on_a_missing_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".temp 100\n.param vdd=0.665 res_scale=1.1 cap_scale=1.1 wire_scale=1\n"
                      ".include /nokit/7nm_SS.pm\n")
    cells.write_text("* cells\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_CORNER": "ss_hot",
                        "SIGNOFF_VDD": "0.665", "SIGNOFF_DIR": tmp_path / "run", "PDK_ROOT": "/nokit"}.items():
        monkeypatch.setenv(name, str(value))
    for name in ("SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_WIRE_SCALE", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    corner = ch.corner_setup(None)
    assert (corner.name, corner.process, corner.vdd, corner.temp_c) == ("ss_hot", "ss", 0.665, 100.0)
    assert corner.res_scale == 1.1 and corner.run_dir == (tmp_path / "run" / "characterise").resolve()
    cells.unlink()
    with pytest.raises(ch.CharacteriseError, match="missing input"):
        ch.corner_setup(None)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(ch.CharacteriseError, match="no corner header"):
        ch.corner_setup("nokit_corner", tmp_path / "work")
