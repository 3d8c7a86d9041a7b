"""Compare two lane runs of the same codes and bits: summer samples, data words and err bits."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.measure import (ERR_GUARD, WORD_BITS, MeasureError, bit_errors, phase_samples, read_run, read_table,
                             received_words)

SAMPLE_LIMIT_MV = 3.0


@dataclass(frozen=True)
class Comparison:
    sample_difference_mv: float
    bits_differing: int
    bits_compared: int
    err_differing: int
    err_compared: int
    err_differing_near_threshold: int = 0

    @property
    def shown(self):
        # An err bit whose I sample lies inside the err check's guard band is decided by slicer E's
        # own timing and latch state, so a flip there is reported but does not count against the step.
        return (self.sample_difference_mv < SAMPLE_LIMIT_MV and self.bits_differing == 0
                and self.err_differing == self.err_differing_near_threshold)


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
    flipped = np.argwhere(fine_words.errors != coarse_words.errors)
    near = [near_threshold(table, run, words, flipped)
            for table, run, words in ((fine_table, fine_run, fine_words), (coarse_table, coarse_run, coarse_words))]
    return Comparison(
        sample_difference_mv=largest,
        bits_differing=int(np.count_nonzero(fine_words.bits != coarse_words.bits)),
        bits_compared=int(fine_words.bits.size),
        err_differing=int(np.count_nonzero(fine_words.errors != coarse_words.errors)),
        err_compared=int(fine_words.errors.size),
        err_differing_near_threshold=int(np.count_nonzero(near[0] | near[1])),
    )


def near_threshold(table, run, words, positions):
    """For each (word, k), whether data[2k]'s I sample lies inside the err check's guard band.

    There slicer E decides on its own offset and noise, and benches.measure does not compare it.
    A bit before the first sent bit has no sample and counts as outside.
    """
    latency = bit_errors(table, run, words).latency_ui
    phase_i = phase_samples(table, run)[0]
    sample_of = dict(zip(phase_i.sent_index.tolist(), phase_i.values.tolist()))
    threshold = 1e-3 * run.e_threshold_mv
    near = np.zeros(len(positions), dtype=bool)
    for index, (word, k) in enumerate(positions):
        sent = int(words.slots[word] - (WORD_BITS - 1) + 2 * k - latency)
        near[index] = sent in sample_of and abs(sample_of[sent] - threshold) < ERR_GUARD
    return near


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
    print(f"err_bits_differing_near_threshold = {result.err_differing_near_threshold}")
    print(f"# the second run is {'shown' if result.shown else 'not shown'} against the first "
          f"(samples within {SAMPLE_LIMIT_MV:g} mV, every data bit and every err bit outside the guard band equal)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
