import argparse
import json

import pytest

from benches import train
from benches.logic.run import BenchError

PASSED = '<testsuites><testsuite><testcase name="training"/></testsuite></testsuites>'
FAILED = '<testsuites><testsuite><testcase name="training"><error/></testcase></testsuite></testsuites>'
RESULT = {"pole": 1, "mix": 3, "tap": 17, "trim_i": -2, "trim_q": 1, "trim_e": 0, "margin": 40,
          "cal_fail": 0, "scan_fail": 0, "scan_margin": 71, "words": 55000, "train_done": 1}


def fake_simulation(monkeypatch, results, result):
    def simulate(test_module, build_dir, settings, testcase=None):
        if result is not None:
            settings["result"].write_text(json.dumps(result))
        path = build_dir / "results.xml"
        path.write_text(results)
        return path
    monkeypatch.setattr(train, "simulate", simulate)


def run(monkeypatch, tmp_path, results, result):
    fake_simulation(monkeypatch, results, result)
    out = tmp_path / "codes.json"
    code = train.main(["--out", str(out), "--build-dir", str(tmp_path / "build")])
    return code, out


def test_codes_written(monkeypatch, tmp_path, capsys):
    code, out = run(monkeypatch, tmp_path, PASSED, RESULT)
    assert code == 0
    codes = json.loads(out.read_text())
    assert codes == {name: RESULT[name] for name in train.FIELDS}
    printed = capsys.readouterr().out
    assert "tap = 17" in printed and "train_cpu_s = " in printed


def test_cal_fail_is_reported_not_fatal(monkeypatch, tmp_path):
    code, out = run(monkeypatch, tmp_path, PASSED, dict(RESULT, cal_fail=1))
    assert code == 0
    assert json.loads(out.read_text())["cal_fail"] == 1


def test_word_limit_fails(monkeypatch, tmp_path):
    code, out = run(monkeypatch, tmp_path, PASSED, dict(RESULT, train_done=0))
    assert code != 0
    assert not out.exists()


def test_crash_fails(monkeypatch, tmp_path):
    code, out = run(monkeypatch, tmp_path, FAILED, RESULT)
    assert code != 0
    assert not out.exists()


def test_missing_result_fails(monkeypatch, tmp_path):
    code, out = run(monkeypatch, tmp_path, PASSED, None)
    assert code != 0


def test_result_missing_a_field(tmp_path):
    path = tmp_path / "training.json"
    path.write_text(json.dumps({name: value for name, value in RESULT.items() if name != "scan_margin"}))
    with pytest.raises(BenchError):
        train.read_result(path)


def test_offsets_argument():
    assert train.parse_offsets("1.5,-2,0") == {"i": 1.5, "q": -2.0, "e": 0.0}
    assert train.parse_offsets("") is None
    with pytest.raises(argparse.ArgumentTypeError):
        train.parse_offsets("1,2")
