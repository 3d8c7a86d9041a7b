"""Compare two lane runs of the same deck at different maximum steps: summer samples and words."""
import argparse
import sys
from pathlib import Path

import numpy as np

from benches.measure import MeasureError, phase_samples, read_run, read_table, received_words

SAMPLE_LIMIT_MV = 3.0


def compare(fine_dir, coarse_dir):
    """Largest summer sample difference (mV) over the compared bits, and data bits that differ.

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
    differing = int(np.count_nonzero(fine_words.bits != coarse_words.bits))
    return largest, differing, int(fine_words.bits.size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.step_check", description=__doc__)
    parser.add_argument("fine", help="run folder of the 1 ps lane")
    parser.add_argument("coarse", help="run folder of the 2 ps lane")
    arguments = parser.parse_args(argv)
    try:
        largest, differing, bits = compare(arguments.fine, arguments.coarse)
    except MeasureError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 1
    print(f"sample_difference_mv = {largest:.4g}")
    print(f"bits_differing = {differing}")
    print(f"bits_compared = {bits}")
    shown = largest < SAMPLE_LIMIT_MV and differing == 0
    print(f"# the coarse step is {'shown' if shown else 'not shown'} against the fine one "
          f"(samples within {SAMPLE_LIMIT_MV:g} mV and every bit equal)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
