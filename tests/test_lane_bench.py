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
