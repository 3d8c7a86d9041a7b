import numpy as np
import pytest

from benches import lane


def test_sign_magnitude():
    assert lane.signed_to_sign_magnitude(5, 6) == 5
    assert lane.signed_to_sign_magnitude(-5, 6) == 32 + 5
    assert lane.signed_to_sign_magnitude(0, 6) == 0
    with pytest.raises(ValueError):
        lane.signed_to_sign_magnitude(32, 6)


def test_code_pins():
    pins = lane.code_bits({"pole": 2, "mix": 5, "tap": -3, "trim_i": 1, "trim_q": 0,
                           "trim_e": -1, "margin": -63, "cal_en": 0})
    assert [pins[f"pole{k}"] for k in range(2)] == [0, 1]
    assert [pins[f"mix{k}"] for k in range(3)] == [1, 0, 1]
    assert [pins[f"tap{k}"] for k in range(6)] == [1, 1, 0, 0, 0, 1]
    assert [pins[f"trim_e{k}"] for k in range(6)] == [1, 0, 0, 0, 0, 1]
    assert [pins[f"m{k}"] for k in range(7)] == [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        lane.code_bits({"pole": 4, "mix": 0, "tap": 0, "trim_i": 0, "trim_q": 0,
                        "trim_e": 0, "margin": 0})


def level_at(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def test_transmitter_leg():
    ui = lane.UI
    start = 8 * ui
    points = lane.nrz_pwl([1, 0, 0, 1], start, 0.75, -0.05, 0.35, 20e-12)
    # at rest, then each bit at its level in mid-UI
    assert level_at(points, start - ui) == pytest.approx(0.35)
    assert [level_at(points, start + (k + 0.5) * ui) for k in range(4)] == pytest.approx(
        [0.75, -0.05, -0.05, 0.75])
    # 20 to 80 % of the falling edge takes 20 ps
    edge = start + ui
    swing = np.linspace(edge - 30e-12, edge + 30e-12, 60001)
    level = level_at(points, swing)
    t80 = swing[np.argmax(level < 0.75 - 0.2 * 0.8)]
    t20 = swing[np.argmax(level < 0.75 - 0.8 * 0.8)]
    assert t20 - t80 == pytest.approx(20e-12, rel=0.01)


def test_clock_period_and_phase():
    points = lane.clock_pwl(40e-12, 2e-9, 0.7, 0.0, False)
    times = np.linspace(0, 2e-9, 200001)
    level = level_at(points, times)
    rising = times[1:][(level[:-1] < 0.35) & (level[1:] >= 0.35)]
    assert rising[0] == pytest.approx(40e-12, abs=0.1e-12)
    assert np.diff(rising) == pytest.approx(160e-12, abs=0.1e-12)
    inverted = level_at(lane.clock_pwl(40e-12, 2e-9, 0.7, 0.0, True), times)
    assert inverted + level == pytest.approx(0.7)


# the warm seed of the operating point

HEADER = "* ss_cold\n.include /models/ss.pm\n.option seed=1\n.temp -10\n.param vdd=0.665\n"


def test_header_temperature_is_read_and_moved():
    assert lane.header_temperature(HEADER) == -10.0
    warm = lane.header_at(HEADER, 35.0)
    assert lane.header_temperature(warm) == 35.0
    assert warm.replace(".temp 35", ".temp -10") == HEADER


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=0.7\n", ".temp 25\n.temp 105\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(RuntimeError):
        lane.header_temperature(header)
    with pytest.raises(RuntimeError):
        lane.header_at(header, 35.0)


def test_nodesets_take_node_voltages_and_skip_branches():
    text = "iref = 3.593601e-01\nxlane.xdfe.sum_i_p = 5.0e-01\n\nvsupply#branch = -1.2e-03\n"
    assert lane.nodeset_lines(text) == [".nodeset v(iref)=3.593601e-01",
                                        ".nodeset v(xlane.xdfe.sum_i_p)=5.000000e-01"]


@pytest.mark.parametrize("text", [
    "iref = nan\n",
    "iref = -nan\nvdd = 0.7\n",
    "iref = 0.36\nDC solution failed -\n",
    "iref = 0.3x6\n",
    "vsupply#branch = 1e-3\n",
    "",
])
def test_garbled_or_failed_seed_fails(text):
    with pytest.raises(RuntimeError):
        lane.nodeset_lines(text)


def test_short_transient_fails(tmp_path):
    data = tmp_path / "lane.dat"
    data.write_text(f"time v\n0 0\n{0.5 * lane.RUN_UI * lane.UI:.6e} 0\n")
    with pytest.raises(RuntimeError):
        lane.check_run_length(data, tmp_path)
    data.write_text(f"time v\n0 0\n{lane.RUN_UI * lane.UI:.6e} 0\n")
    lane.check_run_length(data, tmp_path)
