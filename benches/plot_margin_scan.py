"""Vertical margin that rx_ctrl's margin scan found at each CTLE code, from a training trace."""
import argparse
import itertools
import json
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from benches.plot_training import read_trace

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCAN_SOURCE = ROOT / "rtl" / "margin_scan.sv"
SCAN_CODES = 32
CONSTANTS = ("SETTLE_WORDS", "ADAPT_WORDS", "STEP_LIMIT", "CODE_LIMIT")


class ScanError(ValueError):
    """A trace from which no per-code margin can be trusted."""


@dataclass(frozen=True)
class CodeMargin:
    pole: int
    mix: int
    upper: int
    lower: int
    first_word: int
    words: int
    failure: str = ""

    @property
    def valid(self):
        return not self.failure

    @property
    def vertical(self):
        return self.upper - self.lower

    @property
    def name(self):
        return f"p{self.pole}m{self.mix}"


def scan_constants(text):
    """Word counts of the scan, from the localparams of margin_scan.sv."""
    found = {}
    for name in CONSTANTS:
        match = re.search(rf"^\s*localparam\b[^=\n]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text, re.M)
        if not match:
            raise ScanError(f"margin_scan.sv has no localparam {name}")
        found[name] = int(match.group(1))
    return found


def staircase(values, direction):
    """True if `values` start at 0 and move only by `direction` per change."""
    steps = np.diff(values)
    return len(values) > 0 and values[0] == 0 and bool(np.all((steps == 0) | (steps == direction)))


def run_length(values):
    """Rows at the final value of `values`."""
    return sum(1 for _ in itertools.takewhile(lambda value: value == values[-1], reversed(values)))


def code_margins(trace, constants, count=SCAN_CODES):
    """Upper and lower margin code of each scanned code, in scan order.

    A code's rows start where its pole and mix appear. Its margin steps begin
    SETTLE_WORDS + ADAPT_WORDS words later at 0, climb to the upper edge, then start
    again at 0 and fall to the lower edge, where the code ends. The word on which
    the scan leaves its last code still carries that code, so it is dropped.
    """
    words = trace["word"]
    if np.any(np.diff(words) != 1):
        raise ScanError("the trace skips words, so the scan's word counts can't be read from it")
    scan = np.flatnonzero(trace["phase"] == "scan")
    if scan.size == 0:
        raise ScanError("the trace holds no scan rows")
    if np.any(np.diff(scan) != 1):
        raise ScanError("the scan rows are not contiguous")
    if scan[-1] == len(words) - 1:
        raise ScanError("the trace ends inside the scan")

    codes = 8 * trace["pole"][scan] + trace["mix"][scan]
    first = np.flatnonzero(codes == 0)
    if first.size == 0:
        raise ScanError("the scan never applies pole 0 mix 0")
    spans = [(int(code), len(list(rows))) for code, rows in itertools.groupby(codes[first[0]:].tolist())]
    order = [code for code, _ in spans]
    if order != list(range(count)):
        raise ScanError(f"the scan visits codes {order}, not 0 to {count - 1} in order")

    stepping_start = constants["SETTLE_WORDS"] + constants["ADAPT_WORDS"]
    margins = []
    row = scan[first[0]]
    for code, length in spans:
        values = trace["margin"][row:row + length]
        if code == count - 1:
            values = values[:-1]
        margins.append(one_code(code, values, int(words[row]), stepping_start, constants))
        row += length
    return margins


def one_code(code, values, first_word, stepping_start, constants):
    pole, mix = divmod(code, 8)
    where = f"pole {pole} mix {mix}"
    stepping = values[stepping_start:]
    if stepping.size == 0:
        raise ScanError(f"{where} ends before its margin steps")
    drops = [k for k in range(1, stepping.size) if stepping[k] == 0 and stepping[k - 1] != 0]
    if len(drops) > 1:
        raise ScanError(f"{where}: the margin restarts at 0 {len(drops)} times")
    if drops:
        up, down = stepping[:drops[0]], stepping[drops[0]:]
    elif stepping.max() > 0:
        up, down = stepping, stepping[:0]
    else:
        # an upper edge at 0 leaves no restart to see
        up, down = stepping[:1], stepping
    if not staircase(up, 1) or (down.size and not staircase(down, -1)):
        raise ScanError(f"{where}: the margin steps are not a staircase from 0")

    failure = ""
    if len(values) >= constants["CODE_LIMIT"]:
        failure = "code timed out"
    elif down.size == 0:
        failure = "upper edge timed out"
    elif run_length(stepping) >= constants["STEP_LIMIT"]:
        # A miss on the step's last allowed word ends the code after as many words as a
        # time-out. The trace can't tell the two apart, so we count it as a time-out.
        failure = "step timed out"
    lower = int(down[-1]) if down.size else 0
    return CodeMargin(pole=pole, mix=mix, upper=int(up.max()), lower=lower, first_word=first_word,
                      words=len(values), failure=failure)


def picked(margins):
    """The first valid code of the largest vertical margin, as margin_scan keeps it, or None."""
    best = None
    for margin in margins:
        if margin.valid and (best is None or margin.vertical > best.vertical):
            best = margin
    return best


def check_against_result(margins, result):
    """The trace's pick must be the scan result that the controller reported."""
    best = picked(margins)
    if result.get("scan_fail"):
        if best is not None:
            raise ScanError(f"the controller reported a failed scan, the trace holds a valid {best.name}")
        return
    if best is None:
        raise ScanError("the trace holds no valid code, the controller reported none failed")
    reported = (result.get("pole"), result.get("mix"), result.get("scan_margin"))
    if reported != (best.pole, best.mix, best.vertical):
        raise ScanError(f"the trace picks {best.name} at {best.vertical} LSB, the controller reported "
                        f"pole {reported[0]} mix {reported[1]} at {reported[2]} LSB")


def plot(margins, path, title, mv_per_lsb=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(7.0, 3.4), dpi=90)
    best = picked(margins)
    index = np.arange(len(margins))
    for position, margin in zip(index, margins):
        colour = "tab:green" if margin is best else ("0.75" if not margin.valid else "tab:blue")
        axes.bar(position, margin.vertical, color=colour, hatch="//" if not margin.valid else None,
                 edgecolor="0.4" if not margin.valid else colour, linewidth=0.5)
        if not margin.valid:
            axes.text(position, margin.vertical + 1, "x", ha="center", va="bottom", fontsize=8)
    if best is not None:
        axes.annotate(f"picked {best.name}, {best.vertical} LSB", (index[margins.index(best)], best.vertical),
                      xytext=(0, 10), textcoords="offset points", ha="center", fontsize=8,
                      arrowprops={"arrowstyle": "-", "linewidth": 0.5})
    axes.set_xticks(index)
    axes.set_xticklabels([margin.name for margin in margins], rotation=90, fontsize=7)
    axes.set_xlabel("CTLE code (scan order)", fontsize=8)
    axes.set_ylabel("upper - lower margin (LSB)", fontsize=8)
    top = max(margin.vertical for margin in margins)
    axes.set_ylim(0, 1.2 * top + 4)
    axes.grid(axis="y", linewidth=0.4)
    if mv_per_lsb:
        right = axes.secondary_yaxis("right", functions=(lambda lsb: lsb * mv_per_lsb,
                                                         lambda mv: mv / mv_per_lsb))
        right.set_ylabel(f"mV at slicer E ({mv_per_lsb:.3g} mV/LSB)", fontsize=8)
    if any(not margin.valid for margin in margins):
        axes.text(0.99, 0.97, "hatched x: timed out, not a candidate", transform=axes.transAxes,
                  ha="right", va="top", fontsize=7)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "benches/plot_margin_scan.py"})
    pyplot.close(figure)


def read_json(path, what):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ScanError(f"can't read {what} {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.plot_margin_scan", description=__doc__)
    parser.add_argument("model_dir", type=pathlib.Path,
                        help="model folder of a lane run, with trace.csv, codes.json and params.json")
    parser.add_argument("png")
    parser.add_argument("--title", default="rx_ctrl margin scan on the model")
    arguments = parser.parse_args(argv)

    try:
        constants = scan_constants(SCAN_SOURCE.read_text())
        margins = code_margins(read_trace(arguments.model_dir / "trace.csv"), constants)
        check_against_result(margins, read_json(arguments.model_dir / "codes.json", "training result"))
        params = read_json(arguments.model_dir / "params.json", "model parameters")
        mv_per_lsb = params.get("margin_mv_per_lsb")
        if not isinstance(mv_per_lsb, (int, float)) or mv_per_lsb <= 0:
            raise ScanError(f"params.json gives margin_mv_per_lsb = {mv_per_lsb!r}")
    except (OSError, ValueError) as error:
        print(f"plot_margin_scan: {error}", file=sys.stderr)
        return 1

    print("# code upper lower vertical_lsb vertical_mv state")
    best = picked(margins)
    for margin in margins:
        state = margin.failure or ("picked" if margin is best else "valid")
        print(f"{margin.name} {margin.upper} {margin.lower} {margin.vertical} "
              f"{margin.vertical * mv_per_lsb:.1f} {state.replace(' ', '_')}")
    plot(margins, arguments.png, arguments.title, mv_per_lsb)
    return 0


if __name__ == "__main__":
    sys.exit(main())
