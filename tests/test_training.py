import json

import numpy
import pytest

from benches import training


def test_echo_names_figures_after_their_step(capsys):
    training.echo("characterise", ["# a note", "boost_db = 15.6", "characterise_cpu_s = 137", "x = 1 2"])
    assert capsys.readouterr().out.splitlines() == [
        "# characterise: a note", "characterise_boost_db = 15.6", "characterise_cpu_s = 137",
        "# characterise: x = 1 2"]


@pytest.mark.parametrize("lines, expected", [(["threshold_mv = 147.9"], 147.9), (["# x", "threshold_mv = -3"], -3.0)])
def test_threshold_is_read_from_its_step(monkeypatch, tmp_path, lines, expected):
    monkeypatch.setattr(training, "run_step", lambda name, argv, run_dir: lines)
    assert training.threshold_mv(tmp_path, "tt", "e", 0, 61) == expected


@pytest.mark.parametrize("lines", [[], ["threshold_mv = 1", "threshold_mv = 2"], ["threshold = 1"]])
def test_missing_or_doubled_threshold_fails(monkeypatch, tmp_path, lines):
    monkeypatch.setattr(training, "run_step", lambda name, argv, run_dir: lines)
    with pytest.raises(RuntimeError):
        training.threshold_mv(tmp_path, "tt", "e", 0, 61)


def test_failed_step_raises(tmp_path):
    with pytest.raises(RuntimeError):
        training.run_step("false", ["false"], tmp_path)
    assert (tmp_path / "false.log").exists()


def test_training_result_needs_every_code_and_flag(monkeypatch, tmp_path):
    monkeypatch.setattr(training, "run_step", lambda name, argv, run_dir: [])
    codes = {"pole": 0, "mix": 3, "tap": 16, "trim_i": 0, "trim_q": 0, "trim_e": 0, "margin": 61,
             "cal_fail": 0, "scan_fail": 1}
    (tmp_path / "codes.json").write_text(json.dumps(codes))
    assert training.train(tmp_path / "params.json", tmp_path)["mix"] == 3
    del codes["scan_fail"]
    (tmp_path / "codes.json").write_text(json.dumps(codes))
    with pytest.raises(RuntimeError):
        training.train(tmp_path / "params.json", tmp_path)
    codes["scan_fail"] = 0
    del codes["tap"]
    (tmp_path / "codes.json").write_text(json.dumps(codes))
    with pytest.raises(RuntimeError):
        training.train(tmp_path / "params.json", tmp_path)


class FrontEndStub:
    def __init__(self, frequency, responses):
        self.front_end = type("FrontEnd", (), {"freq_hz": frequency})()
        self.responses = responses

    def response(self, pole, mix):
        return self.responses[(pole, mix)]


def test_scan_code_gains_read_the_trained_code():
    frequency = numpy.arange(1, 4001) * 1e7
    low = numpy.where(frequency < 1e9, 1.0, 0.5)
    rising = numpy.where(frequency < 1e9, 0.25, 1.0)
    stub = FrontEndStub(frequency, {(0, 4): rising, (1, 2): low})
    boost, dc, nyquist = training.scan_code_gains(stub, {"pole": 0, "mix": 4})
    assert boost == pytest.approx(12.041, abs=1e-3)
    assert dc == pytest.approx(-12.041, abs=1e-3) and nyquist == pytest.approx(0.0, abs=1e-9)
    boost, _, _ = training.scan_code_gains(stub, {"pole": 1, "mix": 2})
    assert boost == pytest.approx(-6.021, abs=1e-3)


def test_scan_code_gains_need_both_frequencies():
    frequency = numpy.arange(1, 400) * 1e7
    stub = FrontEndStub(frequency, {(0, 4): numpy.ones(len(frequency))})
    with pytest.raises(RuntimeError, match="no point at 6.25"):
        training.scan_code_gains(stub, {"pole": 0, "mix": 4})
