"""Compare two lane runs of the same codes and bits: summer samples, data words and err bits."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.measure import MeasureError, phase_samples, read_run, read_table, received_words

SAMPLE_LIMIT_MV = 3.0


@dataclass(frozen=True)
class Comparison:
    sample_difference_mv: float
    bits_differing: int
    bits_compared: int
    err_differing: int
    err_compared: int

    @property
    def shown(self):
        return (self.sample_difference_mv < SAMPLE_LIMIT_MV and self.bits_differing == 0
                and self.err_differing == 0)


def compare(fine_dir, coarse_dir):
    """Largest summer sample difference (mV) over the compared bits, and data and err bits that differ.

    Each run is sampled at its own slicer clock crossings, and the samples are matched by
    the sent bit that they belong to. Words are matched by their word clock edges, which
    must be the same number in both runs.
    """
    runs = []
    for folder in (fine_dir, coarse_dir):
        folder = Path(folder)
        runs.append((read_table(folder / "lane.dat"), read_run(folder / "lane.json")))
    (fine_table, fine_run), (coarse_table, coarse_run) = runs
    if not np.array_equal(fine_run.sent, coarse_run.sent) or fine_run.t0 != coarse_run.t0:
        raise MeasureError("the two runs did not send the same bits")

    largest = 0.0
    for fine, coarse in zip(phase_samples(fine_table, fine_run), phase_samples(coarse_table, coarse_run)):
        common, fine_at, coarse_at = np.intersect1d(fine.sent_index, coarse.sent_index, return_indices=True)
        if common.size < 32:
            raise MeasureError(f"only {common.size} {fine.name} samples belong to the same bits in both runs")
        largest = max(largest, float(1e3 * np.max(np.abs(fine.values[fine_at] - coarse.values[coarse_at]))))

    fine_words = received_words(fine_table, fine_run)
    coarse_words = received_words(coarse_table, coarse_run)
    if fine_words.bits.shape != coarse_words.bits.shape:
        raise MeasureError("the runs delivered different numbers of words")
    if np.max(np.abs(fine_words.times - coarse_words.times)) > fine_run.ui:
        raise MeasureError("the word clocks of the two runs are more than a UI apart")
    if fine_words.errors is None or coarse_words.errors is None:
        raise MeasureError("a run has no err columns")
    return Comparison(
        sample_difference_mv=largest,
        bits_differing=int(np.count_nonzero(fine_words.bits != coarse_words.bits)),
        bits_compared=int(fine_words.bits.size),
        err_differing=int(np.count_nonzero(fine_words.errors != coarse_words.errors)),
        err_compared=int(fine_words.errors.size),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.step_check", description=__doc__)
    parser.add_argument("fine", help="run folder of the reference lane (1 ps, or the bench as it was)")
    parser.add_argument("coarse", help="run folder of the lane under test")
    arguments = parser.parse_args(argv)
    try:
        result = compare(arguments.fine, arguments.coarse)
    except MeasureError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 1
    print(f"sample_difference_mv = {result.sample_difference_mv:.4g}")
    print(f"bits_differing = {result.bits_differing}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"err_bits_differing = {result.err_differing}")
    print(f"err_bits_compared = {result.err_compared}")
    print(f"# the second run is {'shown' if result.shown else 'not shown'} against the first "
          f"(samples within {SAMPLE_LIMIT_MV:g} mV, every data and err bit equal)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
