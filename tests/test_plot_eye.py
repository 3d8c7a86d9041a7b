import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from benches import plot_eye  # noqa: E402
from test_measure import Lane, write_table  # noqa: E402


def test_traces_at_the_edge_open_as_the_eye_measure_says():
    lane = Lane()
    table, run = lane.table(), lane.run()
    for clock, column, height in (("ck_i", "sum_i", 180.0), ("ck_ib", "sum_q", 120.0)):
        offsets, traces, bits = plot_eye.folded_traces(table, run, clock, column)
        middle = len(offsets) // 2
        assert offsets[middle] == pytest.approx(0.0, abs=1e-18)
        assert 1e3 * (traces[bits == 1, middle].min() - traces[bits == 0, middle].max()) == pytest.approx(height, abs=1e-6)
        assert set(np.unique(bits)) == {0, 1}


def test_png_is_written_from_a_run_folder(tmp_path):
    lane = Lane()
    write_table(tmp_path / "lane.dat", lane.columns())
    (tmp_path / "lane.json").write_text(__import__("json").dumps(lane.description()))
    assert plot_eye.main([str(tmp_path), str(tmp_path / "eye.png")]) == 0
    assert (tmp_path / "eye.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_table_fails(tmp_path):
    (tmp_path / "lane.json").write_text(__import__("json").dumps(Lane().description()))
    assert plot_eye.main([str(tmp_path), str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "eye.png").exists()
