import json
import pathlib

import pytest

from benches.logic import run

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("words", [1500])
def test_batches_play_exactly_the_words_one_by_one(tmp_path, words):
    # calibration, then the first scan code's settling, adaptation and margin steps
    result = tmp_path / "outcome.json"
    settings = {"params": ROOT / "tests" / "cases" / "params_tt.json", "words": words, "result": result}
    outcome = run.read_results(run.simulate("tests.cases.batch_check", tmp_path / "build", settings))
    assert outcome == {"batch_against_words": True}
    found = json.loads(result.read_text())
    assert set(found) == {"plain", "hooked", "steady_offsets", "moving_offsets"}
    for name in found:
        # the summary reads the bus over 13 more words
        assert found[name]["words"] == words + 40 + 13
        assert found[name]["same_rows"] and found[name]["same_summary"], name
