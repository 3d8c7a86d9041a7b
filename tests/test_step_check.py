import pytest

from benches import step_check
from benches.measure import MeasureError
from test_measure import UI, VDD, Lane, write_lane


def lane_folder(tmp_path, name, lane=None, change=None):
    folder = tmp_path / name
    folder.mkdir()
    lane = lane or Lane()
    columns = lane.columns()
    if change:
        change(columns)
    table, run = write_lane(folder, lane, columns)
    table.rename(folder / "lane.dat")
    run.rename(folder / "lane.json")
    return folder


def test_equal_runs_differ_by_nothing(tmp_path):
    largest, differing, bits = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse"))
    assert largest == pytest.approx(0.0, abs=1e-9)
    assert differing == 0
    assert bits > 100


@pytest.mark.parametrize("column, shift", [("sum_i", 2.5e-3), ("sum_q", -4.0e-3)])
def test_sample_difference_is_the_largest_of_either_phase(tmp_path, column, shift):
    def moved(columns):
        columns[column] = columns[column] + shift

    largest, differing, _ = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse", change=moved))
    assert largest == pytest.approx(abs(shift) * 1e3, abs=1e-6)
    assert differing == 0


def test_a_flipped_bit_is_counted(tmp_path):
    lane = Lane()
    edge = lane.word_times()[8]

    def flipped(columns):
        inside = abs(columns["time"] - edge) < 4 * UI
        columns["data6"][inside] = VDD - columns["data6"][inside]

    _, differing, _ = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse", change=flipped))
    assert differing == 1


def test_runs_of_other_bits_fail(tmp_path):
    fine = lane_folder(tmp_path, "fine")
    coarse = lane_folder(tmp_path, "coarse", lane=Lane(first_compared=40))
    (coarse / "lane.json").write_text((coarse / "lane.json").read_text().replace('"t0_s": 1.6e-10', '"t0_s": 1.7e-10'))
    with pytest.raises(MeasureError):
        step_check.compare(fine, coarse)


def test_missing_run_fails(tmp_path):
    fine = lane_folder(tmp_path, "fine")
    with pytest.raises(MeasureError):
        step_check.compare(fine, tmp_path / "nothing")
    assert step_check.main([str(fine), str(tmp_path / "nothing")]) == 1
