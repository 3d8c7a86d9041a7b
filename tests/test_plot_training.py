import pytest

from benches import plot_training

GOOD = "word,phase,pole,mix,tap,margin\n0,calibration,0,4,0,0\n1,scan,0,0,-3,12\n2,scan,1,7,5,-40\n"


def test_trace_is_read_with_signed_codes(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(GOOD)
    trace = plot_training.read_trace(path)
    assert trace["tap"].tolist() == [0, -3, 5]
    assert trace["margin"].tolist() == [0, 12, -40]
    assert trace["phase"].tolist() == ["calibration", "scan", "scan"]
    png = tmp_path / "trace.png"
    assert plot_training.main([str(path), str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("text", [
    "",
    "word,phase,pole,mix,tap\n0,scan,0,4,0\n",
    GOOD.replace("-40", "x"),
    GOOD.replace("2,scan", "1,scan"),
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_training.read_trace(path)
    assert plot_training.main([str(path), str(tmp_path / "out.png")]) == 1


def test_missing_trace_fails(tmp_path):
    assert plot_training.main([str(tmp_path / "none.csv"), str(tmp_path / "out.png")]) == 1
