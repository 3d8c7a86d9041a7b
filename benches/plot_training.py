"""Training trace of rx_ctrl on the model: tap and margin codes against words, scan codes shaded."""
import argparse
import csv
import sys

import numpy as np

COLUMNS = ("word", "phase", "pole", "mix", "tap", "margin")


def read_trace(path):
    """Columns of a training trace CSV; a missing column or a garbled number raises ValueError."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {' '.join(missing)}")
    trace = {"phase": np.array([row["phase"] for row in rows])}
    for name in COLUMNS:
        if name == "phase":
            continue
        try:
            trace[name] = np.array([int(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: column {name} holds something other than whole numbers") from None
    if np.any(np.diff(trace["word"]) <= 0):
        raise ValueError(f"{path}: words do not increase")
    return trace


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (codes, scan) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    words = trace["word"]
    codes.step(words, trace["tap"], where="post", label="dfe_tap")
    codes.step(words, trace["margin"], where="post", label="margin")
    codes.set_ylabel("code (signed)")
    codes.legend(loc="upper right", fontsize=8)
    codes.grid(True, linewidth=0.4)
    codes.set_title(title, fontsize=9)
    scan.step(words, 8 * trace["pole"] + trace["mix"], where="post", color="C2")
    scan.set_ylabel("pole x 8 + mix", fontsize=8)
    scan.set_xlabel("word")
    scan.grid(True, linewidth=0.4)
    for phase in ("calibration",):
        inside = trace["phase"] == phase
        for axes in (codes, scan):
            axes.fill_between(words, 0, 1, where=inside, transform=axes.get_xaxis_transform(),
                              color="0.85", linewidth=0, label=None)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "benches/plot_training.py"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.plot_training", description=__doc__)
    parser.add_argument("trace", help="trace CSV written by benches.train --trace")
    parser.add_argument("png")
    parser.add_argument("--title", default="rx_ctrl training on the model")
    arguments = parser.parse_args(argv)
    try:
        trace = read_trace(arguments.trace)
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    plot(trace, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
