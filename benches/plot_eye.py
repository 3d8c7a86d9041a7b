"""Eye at the DFE summer outputs of one lane run, folded on the slicer clocks.

Writes a small PNG from a lane run's wrdata table (lane.dat) and run description
(lane.json). Each trace is the differential summer output from half a UI before
to half a UI after one of its slicer's rising clock edges, coloured by the bit
that the edge decides; the dashed line marks the sampling instant.

    python -m benches.plot_eye RUN_DIR doc/eye_tt.png --title "..."
"""

import argparse
import pathlib
import sys

import numpy as np

from benches.measure import (MeasureError, _clock_samples, _sent_index_range, read_run,
                             read_table, sample_latency, unit_slots)


def folded_traces(table, run, clock, column, points=81):
    """Traces of `column` from -UI/2 to +UI/2 about each compared rising edge of `clock`, with their bits."""
    times, values = _clock_samples(table, run, clock, column)
    slots = unit_slots(times, run)
    latency = sample_latency(slots, values, run)
    index = slots - latency
    inside = _sent_index_range(run, index)
    offsets = np.linspace(-run.ui / 2, run.ui / 2, points)
    traces = np.array([np.interp(edge + offsets, table.time, table[column]) for edge in times[inside]])
    return offsets, traces, run.sent[index[inside]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        run = read_run(args.run_dir / "lane.json")
        table = read_table(args.run_dir / "lane.dat")
        table.require(("ck_i", "ck_ib", "sum_i", "sum_q"))
        halves = [(name, *folded_traces(table, run, clock, column))
                  for name, clock, column in (("I", "ck_i", "sum_i"), ("Q", "ck_ib", "sum_q"))]
    except MeasureError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True, dpi=80)
    for axis, (name, offsets, traces, bits) in zip(axes, halves):
        for trace, bit in zip(traces, bits):
            axis.plot(1e12 * offsets, 1e3 * trace, color="tab:blue" if bit else "tab:orange",
                      linewidth=0.5, alpha=0.5)
        height = 1e3 * (traces[bits == 1, len(offsets) // 2].min() - traces[bits == 0, len(offsets) // 2].max())
        axis.axvline(0.0, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(f"summer {name}: {len(bits)} edges, opening {height:.1f} mV", fontsize=9)
        axis.set_xlabel("time from slicer clock edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential (mV)")
    if args.title:
        figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, pil_kwargs={"optimize": True})
    return 0


if __name__ == "__main__":
    sys.exit(main())
