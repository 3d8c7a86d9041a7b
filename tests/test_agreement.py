import numpy as np
import pytest

from benches import agreement
from benches.measure import MeasureError
from test_measure import CLOCK_PHASE, T0, UI, Lane


def model_of(lane, delay, scale_i, scale_q=None):
    """The synthetic lane's own summers, delayed by `delay` and scaled: I slots from sum_i, Q from sum_q."""
    columns = lane.columns()
    time = columns["time"]
    scale_q = scale_i if scale_q is None else scale_q

    def model(instants):
        moved = np.asarray(instants) - delay
        slot = np.floor((moved - T0) / UI - CLOCK_PHASE + 0.5).astype(int)
        i = scale_i * np.interp(moved, time, columns["sum_i"])
        q = scale_q * np.interp(moved, time, columns["sum_q"])
        return np.where(slot % 2 == 0, i, q)

    return model


@pytest.mark.parametrize("delay", [5e-12, -3.5e-12, 0.0])
def test_alignment_finds_the_delay(delay):
    lane = Lane()
    table = lane.table()
    result = agreement.model_agreement(table, lane.run(), model_of(lane, delay, 1.0), 70.0)
    assert result.alignment_ps == pytest.approx(1e12 * delay, abs=0.3)
    assert result.model_eye_height_mv == pytest.approx(120.0, abs=0.5)
    assert result.model_error_signed_pct == pytest.approx(100 * (120 - 70) / 70, abs=0.5)


@pytest.mark.parametrize("height_i, height_q", [(0.100, 0.070), (0.070, 0.100)])
def test_error_is_relative_to_the_transistors_on_the_worse_phase(height_i, height_q):
    lane = Lane(height_i=height_i, height_q=height_q)
    # heights are (h - isi) - (-(h - isi)) = 2 h - 2 isi
    transistor_mv = 1e3 * (2 * min(height_i, height_q) - 2 * lane.isi)
    result = agreement.model_agreement(lane.table(), lane.run(), model_of(lane, 2e-12, 0.9), transistor_mv)
    assert result.model_eye_height_mv == pytest.approx(0.9 * transistor_mv, abs=0.5)
    assert result.model_error_pct == pytest.approx(10.0, abs=0.6)
    assert result.model_error_signed_pct == pytest.approx(-10.0, abs=0.6)


def test_a_model_twice_too_large_is_100_percent_off():
    lane = Lane()
    result = agreement.model_agreement(lane.table(), lane.run(), model_of(lane, 0.0, 2.0), 120.0)
    assert result.model_error_signed_pct == pytest.approx(100.0, abs=1.0)


def test_model_of_swapped_sign_fails():
    lane = Lane()
    with pytest.raises(MeasureError):
        agreement.model_agreement(lane.table(), lane.run(), model_of(lane, 0.0, -1.0), 120.0)


def test_delay_beyond_the_search_fails():
    lane = Lane()
    with pytest.raises(MeasureError):
        agreement.model_agreement(lane.table(), lane.run(), model_of(lane, 2 * UI + 10e-12, 1.0), 120.0)


def test_no_transistor_eye_fails():
    lane = Lane()
    with pytest.raises(MeasureError):
        agreement.model_agreement(lane.table(), lane.run(), model_of(lane, 0.0, 1.0), -5.0)
