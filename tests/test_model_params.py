"""Parameters file: round trip, the stand-in, and garbled files that must fail."""

import dataclasses
import json

import numpy
import pytest

from model import params
from model.params import ParamsError


@pytest.fixture(scope="module")
def stand_in():
    return params.example("tt")


@pytest.fixture(scope="module")
def stand_in_data(stand_in):
    return params.to_dict(stand_in)


def test_codes_and_keys():
    assert len(params.CODES) == 32 and len(set(params.CODES)) == 32
    assert params.CODES[0] == (0, 0) and params.CODES[-1] == (3, 7)
    assert params.code_key(1, 5) == "p1m5"
    with pytest.raises(ValueError):
        params.code_key(4, 0)
    with pytest.raises(ValueError):
        params.code_key(0, 8)


def test_save_and_load_give_the_same_parameters(stand_in, tmp_path):
    path = tmp_path / "tt.json"
    params.save(stand_in, path)
    loaded = params.load(path)
    assert loaded.corner == "tt" and loaded.schema == 2
    assert numpy.array_equal(loaded.front_end.freq_hz, stand_in.front_end.freq_hz)
    for key in params.KEYS:
        assert numpy.array_equal(loaded.front_end.response[key], stand_in.front_end.response[key])
    assert loaded.noise_rms_mv == stand_in.noise_rms_mv
    assert loaded.trim_mv_per_lsb == {"i": 2.8, "q": 2.8, "e": 2.8}
    assert loaded.origin == stand_in.origin
    assert numpy.array_equal(loaded.tap_wave.time_s, stand_in.tap_wave.time_s)
    assert numpy.array_equal(loaded.tap_wave.fraction, stand_in.tap_wave.fraction)


def test_measured_tap_wave_round_trip(stand_in, tmp_path):
    time_s = numpy.arange(0, 161) * 1e-12
    fraction = numpy.clip((time_s - 30e-12) / 20e-12, 0, 1)
    wave = params.TapWave(time_s, fraction)
    path = tmp_path / "wave.json"
    params.save(dataclasses.replace(stand_in, tap_wave=wave), path)
    loaded = params.load(path).tap_wave
    assert numpy.array_equal(loaded.time_s, time_s) and numpy.array_equal(loaded.fraction, fraction)
    # held at the ends, linear between entries
    assert loaded.at(-5e-12) == 0.0 and loaded.at(400e-12) == 1.0
    assert loaded.at(40e-12) == pytest.approx(0.5) and loaded.at(35.5e-12) == pytest.approx(0.275)


def test_stand_in_tap_is_settled(stand_in):
    assert numpy.all(stand_in.tap_wave.at(numpy.linspace(-100e-12, 200e-12, 31)) == 1.0)


def test_stand_in_is_marked_and_has_the_stated_figures(stand_in):
    assert "stand-in" in stand_in.origin
    assert stand_in.tap_mv_per_lsb == 3.0
    assert stand_in.margin_mv_per_lsb == 2.5
    assert set(stand_in.noise_rms_mv.values()) == {1.0}
    grid = stand_in.front_end.freq_hz
    assert len(grid) == 4000 and grid[0] == 10e6 and grid[-1] == 40e9


def test_stand_in_boost_follows_the_mix_code(stand_in):
    grid = stand_in.front_end.freq_hz
    low, nyquist = 0, int(numpy.argmin(numpy.abs(grid - 6.25e9)))

    def boost(pole, mix):
        response = numpy.abs(stand_in.response(pole, mix))
        return 20 * numpy.log10(response[nyquist] / response[low])

    # mix 0 is the flat path: only the summer pole and the coupling
    assert -1.0 < boost(0, 0) < 0.0
    assert boost(0, 4) == pytest.approx(20 * numpy.log10(abs(0.5 + 0.5 * 6.25j / (1.5 + 6.25j)) / 0.5)
                                        + boost(0, 0), abs=0.1)
    boosts = [boost(0, mix) for mix in range(8)]
    assert boosts == sorted(boosts)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        params.example("nokit")


# garbled input

def _without(path):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        del data[last]
    return change


def _setting(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


def _bend_grid(data):
    data["front_end"]["freq_hz"][100] += 1e6


def _grid_from_dc(data):
    data["front_end"]["freq_hz"] = [value - 10e6 for value in data["front_end"]["freq_hz"]]


def _short_response(data):
    data["front_end"]["response"]["p2m3"] = data["front_end"]["response"]["p2m3"][:-1]


def _bad_pair(data):
    pairs = list(data["front_end"]["response"]["p0m1"])
    pairs[5] = [1.0]
    data["front_end"]["response"]["p0m1"] = pairs


def _text_in_response(data):
    pairs = list(data["front_end"]["response"]["p1m2"])
    pairs[7] = ["0.1", 0.0]
    data["front_end"]["response"]["p1m2"] = pairs


def _copy(data):
    """Deep copy that shares the response lists, which the changes above replace rather than edit."""
    response = data["front_end"]["response"]
    shallow = dict(data, front_end=dict(data["front_end"], response={}))
    result = json.loads(json.dumps(shallow))
    result["front_end"]["response"] = dict(response)
    return result


GARBLED = [
    ("missing tap LSB", _without(["tap_mv_per_lsb"]), "tap_mv_per_lsb"),
    ("missing code", _without(["front_end", "response", "p3m7"]), "p3m7"),
    ("missing noise code", _without(["noise_rms_mv", "p0m0"]), "p0m0"),
    ("missing pad load", _without(["front_end", "pad_load"]), "pad_load"),
    ("missing E trim", _without(["trim_mv_per_lsb", "e"]), "'e'"),
    ("old schema", _setting(["schema"], 1), "schema"),
    ("schema as text", _setting(["schema"], "2"), "schema"),
    ("missing tap waveform", _without(["tap_wave"]), "tap_wave"),
    ("missing tap waveform times", _without(["tap_wave", "time_s"]), "time_s"),
    ("tap waveform of other length", _setting(["tap_wave", "fraction"], [0.0, 0.5, 1.0]), "tap_wave.fraction"),
    ("tap waveform times falling", _setting(["tap_wave", "time_s"], [1e-12, 0.0]), "rise"),
    ("tap waveform in ps", _setting(["tap_wave", "time_s"], [10.0, 20.0]), "clock crossing"),
    ("tap waveform not settled", _setting(["tap_wave", "fraction"], [0.0, 0.5]), "settled"),
    ("tap waveform in mV", _setting(["tap_wave", "fraction"], [0.0, 60.0]), "outside"),
    ("tap waveform as text", _setting(["tap_wave", "fraction"], ["0", "1"]), "tap_wave.fraction"),
    ("tap waveform not a list", _setting(["tap_wave", "fraction"], 1.0), "tap_wave"),
    ("text for a number", _setting(["ui_s"], "80p"), "ui_s"),
    ("boolean for a number", _setting(["vdd"], True), "vdd"),
    ("negative LSB", _setting(["margin_mv_per_lsb"], -2.5), "margin_mv_per_lsb"),
    ("non-uniform grid", _bend_grid, "not uniform"),
    ("grid from DC", _grid_from_dc, "one step above DC"),
    ("short response", _short_response, "p2m3"),
    ("bad pair", _bad_pair, "p0m1"),
    ("text in a response", _text_in_response, "p1m2"),
    ("large-signal code", _setting(["large_signal", 0, "mix"], 9), "large_signal"),
    ("negative noise", _setting(["noise_rms_mv", "p1m1"], -1.0), "noise_rms_mv.p1m1"),
]


@pytest.mark.parametrize("name, change, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_parameters_fail(stand_in_data, name, change, message):
    data = _copy(stand_in_data)
    change(data)
    with pytest.raises(ParamsError, match=message):
        params.from_dict(data)


def test_garbled_files_fail(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        params.load(tmp_path / "absent.json")

    broken = tmp_path / "broken.json"
    broken.write_text('{"schema": 2, "corner": "tt", "front_end": {"freq_hz": [1e7, 2e7')
    with pytest.raises(ParamsError, match="not valid JSON"):
        params.load(broken)

    # Python's json writes NaN unless told not to, so a careless writer can produce it
    not_finite = tmp_path / "nan.json"
    not_finite.write_text(json.dumps({"schema": 2, "clock_delay_s": float("nan")}))
    with pytest.raises(ParamsError, match="NaN"):
        params.load(not_finite)

    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParamsError, match="object"):
        params.load(listed)


def test_check_command_reports_a_fault(stand_in_data, tmp_path, capsys):
    data = _copy(stand_in_data)
    del data["noise_input_rms_uv"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    assert params.main(["--check", str(path)]) == 1
    assert "noise_input_rms_uv" in capsys.readouterr().err
