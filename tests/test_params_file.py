import json

import pytest

from benches import logic_bench
from benches.logic import params_file
from model import params as model_params

COMMITTED = params_file.DEFAULT


def characterised(tmp_path):
    params = model_params.example("tt")
    params.origin = "benches/characterise.py at corner tt, schematic leaves"
    path = tmp_path / "params.json"
    model_params.save(params, path)
    return path


def test_stamp_puts_generated_first_and_keeps_the_parameters(tmp_path):
    source = characterised(tmp_path)
    target = tmp_path / "params_tt.json"
    line = params_file.stamp(source, target, "make params-tt", date="2026-01-02")
    data = json.loads(target.read_text())
    assert next(iter(data)) == "generated"
    assert data["generated"] == line
    assert "`make params-tt` on 2026-01-02" in line and "corner tt" in line
    expected = params_file.rounded(model_params.to_dict(model_params.load(source)))
    assert model_params.to_dict(model_params.load(target)) == expected


def test_rounding_keeps_seven_digits_and_the_structure():
    assert params_file.rounded({"a": [1.23456789e-12, (2.5, 3)], "b": "text", "c": 7}) == \
        {"a": [1.234568e-12, [2.5, 3]], "b": "text", "c": 7}
    assert params_file.rounded(-9.87654321) == -9.876543


def test_stamp_refuses_the_synthetic_stand_in(tmp_path):
    source = tmp_path / "example.json"
    model_params.save(model_params.example("tt"), source)
    with pytest.raises(model_params.ParamsError, match="synthetic"):
        params_file.stamp(source, tmp_path / "out.json", "make params-tt")
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("text", ["", "{\"schema\": 2", "{\"schema\": 2}"])
def test_garbled_source_fails_and_writes_nothing(tmp_path, text):
    source = tmp_path / "params.json"
    source.write_text(text)
    assert params_file.main([str(source), str(tmp_path / "out.json"), "--command", "make params-tt"]) == 1
    assert not (tmp_path / "out.json").exists()


def test_committed_file_is_a_characterisation_at_tt():
    data = json.loads(COMMITTED.read_text())
    assert next(iter(data)) == "generated"
    assert "make params-tt" in data["generated"]
    params = model_params.load(COMMITTED)
    assert params.corner == "tt" and params.origin.startswith("benches/characterise.py")


def test_bench_runs_on_the_committed_file_by_default(monkeypatch, tmp_path, capsys):
    seen = {}

    def simulate(test_module, build_dir, settings, testcase=None):
        seen.update(settings)
        return tmp_path / "nothing.xml"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", simulate)
    logic_bench.main([])
    assert seen["params"] == COMMITTED.resolve()
    assert "make params-tt" in capsys.readouterr().out


def test_bench_fails_without_its_parameter_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--params", str(tmp_path / "none.json")]) == 2
