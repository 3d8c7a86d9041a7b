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
    result = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse"))
    assert result.sample_difference_mv == pytest.approx(0.0, abs=1e-9)
    assert result.bits_differing == 0 and result.err_differing == 0
    assert result.bits_compared > 100 and result.err_compared == result.bits_compared // 2
    assert result.shown


@pytest.mark.parametrize("column, shift", [("sum_i", 2.5e-3), ("sum_q", -4.0e-3)])
def test_sample_difference_is_the_largest_of_either_phase(tmp_path, column, shift):
    def moved(columns):
        columns[column] = columns[column] + shift

    result = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse", change=moved))
    assert result.sample_difference_mv == pytest.approx(abs(shift) * 1e3, abs=1e-6)
    assert result.bits_differing == 0
    assert result.shown == (abs(shift) < 3e-3)
    reverse = step_check.compare(tmp_path / "coarse", tmp_path / "fine")
    assert reverse.sample_difference_mv == pytest.approx(abs(shift) * 1e3, abs=1e-6)


def test_a_flipped_bit_is_counted(tmp_path):
    lane = Lane()
    edge = lane.word_times()[8]

    def flipped(columns):
        inside = abs(columns["time"] - edge) < 4 * UI
        columns["data6"][inside] = VDD - columns["data6"][inside]

    result = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse", change=flipped))
    assert result.bits_differing == 1 and result.err_differing == 0
    assert not result.shown


def test_a_flipped_err_bit_is_counted(tmp_path):
    lane = Lane()
    edges = lane.word_times()

    def flipped(columns):
        for edge in (edges[6], edges[9]):
            inside = abs(columns["time"] - edge) < 4 * UI
            columns["err3"][inside] = VDD - columns["err3"][inside]

    result = step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse", change=flipped))
    assert result.err_differing == 2 and result.bits_differing == 0
    assert not result.shown


def test_runs_without_err_columns_fail(tmp_path):
    def dropped(columns):
        del columns["err5"]

    with pytest.raises(MeasureError):
        step_check.compare(lane_folder(tmp_path, "fine"), lane_folder(tmp_path, "coarse", change=dropped))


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


@pytest.mark.parametrize("threshold_mv", [95.0, -95.0, 0.0])
def test_err_flips_near_slicer_e_threshold_are_told_apart(tmp_path, threshold_mv):
    # no ISI, so every I sample is +100 or -100 mV and only one sign lies inside the guard band
    lane = Lane(isi=0.0, e_threshold_mv=threshold_mv)
    edges = lane.word_times()
    word = 7
    data = lane.expected_words()[word]

    def flipped(columns):
        inside = abs(columns["time"] - edges[word]) < 4 * UI
        for k in range(8):
            columns[f"err{k}"][inside] = VDD - columns[f"err{k}"][inside]

    result = step_check.compare(lane_folder(tmp_path, "fine", lane=lane),
                                lane_folder(tmp_path, "coarse", lane=lane, change=flipped))
    ones = int(sum(data[0::2]))
    assert 0 < ones < 8
    assert result.err_differing == 8
    expected = {95.0: ones, -95.0: 8 - ones, 0.0: 0}[threshold_mv]
    assert result.err_differing_near_threshold == expected


@pytest.mark.parametrize("threshold_mv, shown", [(95.0, True), (-95.0, False)])
def test_err_flips_inside_the_guard_band_alone_leave_the_step_shown(tmp_path, threshold_mv, shown):
    # flip only the err bits whose data[2k] is 1, which sit at +100 mV, near +95 mV but far from -95 mV
    lane = Lane(isi=0.0, e_threshold_mv=threshold_mv)
    edges = lane.word_times()
    word = 7
    data = lane.expected_words()[word]
    ones = [k for k in range(8) if data[2 * k]]

    def flipped(columns):
        inside = abs(columns["time"] - edges[word]) < 4 * UI
        for k in ones:
            columns[f"err{k}"][inside] = VDD - columns[f"err{k}"][inside]

    result = step_check.compare(lane_folder(tmp_path, "fine", lane=lane),
                                lane_folder(tmp_path, "coarse", lane=lane, change=flipped))
    assert result.err_differing == len(ones) > 0
    assert result.err_differing_near_threshold == (len(ones) if shown else 0)
    assert result.shown is shown
