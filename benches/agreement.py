"""The model's eye height read at the transistor lane's own slicer clock crossings."""

from dataclasses import dataclass

import numpy as np
import scipy.signal

from benches.measure import MeasureError, Run, Table, phase_samples

LAG_SPAN = 40e-12
LAG_STEP = 0.25e-12


@dataclass(frozen=True)
class Agreement:
    alignment_ps: float
    model_eye_height_mv: float
    model_eye_height_i_mv: float
    model_eye_height_q_mv: float
    model_error_pct: float
    model_error_signed_pct: float


def composite(table: Table, run: Run, grid: np.ndarray) -> np.ndarray:
    """Each summer where its own slicer looks: sum_i within half a UI of a ck_i crossing, else sum_q."""
    table.require(("sum_i", "sum_q"))
    phase_i, phase_q = phase_samples(table, run)
    crossings = np.concatenate([phase_i.times, phase_q.times])
    is_i = np.concatenate([np.ones(phase_i.times.size, bool), np.zeros(phase_q.times.size, bool)])
    order = np.argsort(crossings)
    crossings, is_i = crossings[order], is_i[order]
    nearest = np.clip(np.searchsorted(crossings, grid), 1, crossings.size - 1)
    before = grid - crossings[nearest - 1] < crossings[nearest] - grid
    nearest = np.where(before, nearest - 1, nearest)
    return np.where(is_i[nearest], np.interp(grid, table.time, table["sum_i"]),
                    np.interp(grid, table.time, table["sum_q"]))


def alignment(grid: np.ndarray, transistor: np.ndarray, model) -> float:
    """Lag (s) by which the model waveform trails the transistors', by cross-correlation.

    `transistor` holds the transistor waveform on `grid`, uniform in steps of LAG_STEP,
    and `model` is a function of time. Both are compared with their means removed, each
    shifted model window normalised; the lag is searched over +/-LAG_SPAN and refined
    by a parabola through the best three points.
    """
    if grid[-1] - grid[0] < 10 * LAG_SPAN:
        raise MeasureError("the span for the alignment is too short")
    reference = transistor - transistor.mean()
    lags = np.arange(-LAG_SPAN, LAG_SPAN + LAG_STEP / 2, LAG_STEP)
    whole = model(grid[0] + np.arange(-(lags.size // 2), grid.size + lags.size // 2) * LAG_STEP)

    # window sums by running totals; the reference has zero mean, so a window's mean drops out of the product
    products = scipy.signal.correlate(whole, reference, mode="valid", method="fft")
    totals = np.concatenate([[0.0], np.cumsum(whole)])
    squares = np.concatenate([[0.0], np.cumsum(whole * whole)])
    window_sum = totals[grid.size :] - totals[: -grid.size]
    window_square = squares[grid.size :] - squares[: -grid.size]
    norms = np.sqrt(np.maximum(window_square - window_sum**2 / grid.size, 0.0))
    scores = np.where(norms > 0, products / np.where(norms > 0, norms, 1.0), 0.0)
    best = int(np.argmax(scores))
    if best in (0, len(lags) - 1):
        raise MeasureError(f"the best alignment lies at the end of the +/-{LAG_SPAN * 1e12:g} ps search")
    if scores[best] <= 0:
        raise MeasureError("the model and the transistor waveforms do not correlate")
    left, middle, right = scores[best - 1 : best + 2]
    curvature = left - 2 * middle + right
    fraction = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return float(lags[best] + fraction * LAG_STEP)


def model_agreement(table: Table, run: Run, model, transistor_height_mv: float) -> Agreement:
    """Model eye height on the transistors' bits and clock crossings, and its error against them.

    The model waveform is aligned to the transistor summers over the compared bits (each
    summer where its own slicer samples), then read at each slicer clock's rising crossing shifted by that alignment.
    """
    if not transistor_height_mv > 0:
        raise MeasureError(f"the transistor eye height is {transistor_height_mv} mV, so no relative error")
    start = run.t0 + run.first_compared_bit * run.ui
    stop = table.time[-1] - 2 * LAG_SPAN
    grid = np.arange(start, stop, LAG_STEP)
    lag = alignment(grid, composite(table, run, grid), model)

    heights = []
    for phase in phase_samples(table, run):
        values = model(phase.times + lag)
        bits = run.sent[phase.sent_index]
        if not np.any(bits == 1) or not np.any(bits == 0):
            raise MeasureError(f"the compared {phase.name} samples don't hold both bit values")
        heights.append(float(1e3 * (values[bits == 1].min() - values[bits == 0].max())))
    height = min(heights)
    signed = 100.0 * (height - transistor_height_mv) / transistor_height_mv
    return Agreement(alignment_ps=1e12 * lag, model_eye_height_mv=height, model_eye_height_i_mv=heights[0],
                     model_eye_height_q_mv=heights[1], model_error_pct=abs(signed), model_error_signed_pct=signed)
