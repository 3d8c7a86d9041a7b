#!/usr/bin/env python3
"""Slicer threshold against trim and margin codes, by bisection on the input level."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "blocks" / "sa_slicer_threshold.sp"
CYCLES = (2, 3, 4, 5)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)

TRIM_CODES = [0, 1, -1, 31, -31]
MARGIN_CODES = [1, -1, 63, -63, 64, -64, 126, -126, 127, -127]
MARGIN_TOP = 127
TRIM_GUESS_MV = 2.8
MARGIN_GUESS_MV = 2.3
SIGMA_1FIN = 0.020


def code_bits(code, magnitude_bits):
    """Sign-and-magnitude bits, least significant first, sign last."""
    magnitude = abs(code)
    if magnitude >= 1 << magnitude_bits:
        raise ValueError(f"code {code} does not fit {magnitude_bits} magnitude bits")
    bits = [(magnitude >> k) & 1 for k in range(magnitude_bits)]
    return bits + [1 if code < 0 else 0]


def leaf_text(leaf, source=None):
    """One leaf's subcircuit, from build/xschem or from a netlist that holds every leaf."""
    if source is None:
        return (ROOT / "build" / "xschem" / f"{leaf}.spice").read_text()
    text = re.sub(r"\n\+\s*", " ", pathlib.Path(source).read_text())
    blocks = re.findall(rf"^\.subckt\s+{leaf}\s.*?^\.ends\b.*?$", text, re.M | re.I | re.S)
    if len(blocks) != 1:
        raise ValueError(f"{source} holds {len(blocks)} subcircuits {leaf}")
    return blocks[0]


def write_mismatch(path, seed, slicer, source=None, sigma=SIGMA_1FIN):
    """Copies of the leaves with a drawn delvtrand on every device, sigma over sqrt(nfin)."""
    generator = numpy.random.default_rng(seed)
    leaves = ["sa_slicer", "slicer_trim"] + (["margin_dac"] if slicer == "e" else [])
    lines = []
    for leaf in leaves:
        for line in leaf_text(leaf, source).splitlines():
            if re.match(r"\.(subckt|ends)\b", line, re.I):
                line = re.sub(rf"\b{leaf}\b", f"{leaf}_mismatch", line, flags=re.I)
            elif line[:1] in ("N", "n"):
                fins = int(re.search(r"nfin\s*=\s*(\d+)", line, re.I).group(1))
                line += f" delvtrand={generator.normal(0.0, sigma / fins ** 0.5):.6e}"
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def write_deck(path, vdiff, trim, margin, slicer, mismatch=None):
    lines = []
    for line in DECK.read_text().splitlines():
        if mismatch and line.split()[:1] and line.split()[0] in ("xdut", "xtrim", "xmargin"):
            line += "_mismatch"
        if line.startswith(".param vdiff="):
            line = f".param vdiff={vdiff:.6e}"
        elif line.startswith(".param t0="):
            line = ".param " + " ".join(f"t{k}={b}" for k, b in enumerate(code_bits(trim, 5)))
        elif line.startswith(".param m0="):
            line = ".param " + " ".join(f"m{k}={b}" for k, b in enumerate(code_bits(margin, 7)))
        elif line.startswith("xmargin") and slicer == "i":
            continue
        lines.append(line)
    if mismatch:
        lines.insert(1, f".include {mismatch}")
    path.write_text("\n".join(lines) + "\n")


class Bench:
    def __init__(self, corner, slicer, run_dir):
        self.corner = corner
        self.slicer = slicer
        self.run_dir = run_dir
        self.runs = 0
        self.mismatch = None

    def ones(self, vdiff, trim, margin):
        """Decisions for q = 1 over the counted cycles; an unresolved cycle counts a half."""
        self.run_dir.mkdir(parents=True, exist_ok=True)
        deck = self.run_dir / "sa_slicer_threshold.sp"
        write_deck(deck, vdiff, trim, margin, self.slicer, self.mismatch)
        env = dict(os.environ, RUN_DIR=str(self.run_dir))
        # a run that writes no log must not pass on the last run's decisions
        log_path = self.run_dir / "run.log"
        log_path.unlink(missing_ok=True)
        result = subprocess.run([str(ROOT / "scripts" / "run_deck.sh"), str(deck), self.corner],
                                capture_output=True, text=True, env=env)
        self.runs += 1
        if result.returncode != 0:
            sys.exit(f"slicer_threshold: run failed at {vdiff} V\n{result.stdout}{result.stderr}")
        log = log_path.read_text()
        figures = {name: float(value) for name, value in FIGURE.findall(log)}
        count = 0.0
        for cycle in CYCLES:
            if f"q{cycle}" not in figures or f"qb{cycle}" not in figures:
                sys.exit(f"slicer_threshold: no decision for cycle {cycle} at {vdiff} V")
            difference = figures[f"q{cycle}"] - figures[f"qb{cycle}"]
            if abs(difference) < 0.3:
                count += 0.5
            elif difference > 0:
                count += 1
        return count

    def threshold(self, trim, margin, guess, width=0.02, resolution=1e-4):
        """Input level in volts where half the decisions are 1."""
        full = len(CYCLES)
        low, high = guess - width, guess + width
        for _ in range(6):
            low_ones = self.ones(low, trim, margin)
            high_ones = self.ones(high, trim, margin)
            if low_ones == 0 and high_ones == full:
                break
            if low_ones != 0:
                low -= 2 * width
            if high_ones != full:
                high += 2 * width
            width *= 2
        else:
            sys.exit(f"slicer_threshold: no bracket for trim {trim}, margin {margin}")
        if min(low, high) < -0.6 or max(low, high) > 0.6:
            sys.exit("slicer_threshold: threshold beyond the input range")

        for _ in range(24):
            if high - low < resolution:
                break
            middle = 0.5 * (low + high)
            if self.ones(middle, trim, margin) >= full / 2:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


def mismatch_run(bench, seeds):
    """Offset at code 0, then the trim code whose threshold is nearest zero, for each seed."""
    offsets, residuals = [], []
    for seed in seeds:
        bench.run_dir.mkdir(parents=True, exist_ok=True)
        bench.mismatch = bench.run_dir / "mismatch.spice"
        write_mismatch(bench.mismatch, seed, bench.slicer)
        offset = 1e3 * bench.threshold(0, 0, 0.0, width=0.025, resolution=2e-4)

        code = max(-31, min(31, -round(offset / TRIM_GUESS_MV)))
        guess = (offset + code * TRIM_GUESS_MV) * 1e-3
        found = {code: 1e3 * bench.threshold(code, 0, guess, width=0.006, resolution=2e-4)}
        for _ in range(8):
            step = -1 if found[code] > 0 else 1
            if not -31 <= code + step <= 31:
                break
            guess = found[code] + step * TRIM_GUESS_MV
            found[code + step] = 1e3 * bench.threshold(code + step, 0, guess * 1e-3, width=0.006,
                                                         resolution=2e-4)
            if (found[code + step] > 0) != (found[code] > 0):
                break
            code += step
        best = min(found, key=lambda key: abs(found[key]))
        offsets.append(offset)
        residuals.append(found[best])
        print(f"offset_seed{seed}_mv = {offset:.3f}", flush=True)
        print(f"trim_code_seed{seed} = {best}", flush=True)
        print(f"residual_seed{seed}_mv = {found[best]:.3f}", flush=True)

    print(f"seeds = {len(offsets)}")
    print(f"offset_sigma_mv = {numpy.std(offsets, ddof=1):.3f}")
    print(f"offset_max_mv = {max(abs(value) for value in offsets):.3f}")
    print(f"residual_max_mv = {max(abs(value) for value in residuals):.3f}")
    print(f"runs = {bench.runs}")


def label(code):
    return f"p{code}" if code >= 0 else f"m{-code}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--slicer", choices=["e", "i"], default="e",
                        help="e carries trim and margin DACs, i the trim DAC only")
    parser.add_argument("--trim-codes", type=int, nargs="*", default=TRIM_CODES)
    parser.add_argument("--margin-codes", type=int, nargs="*", default=MARGIN_CODES)
    parser.add_argument("--margin-sweep", action="store_true",
                        help="every margin code from -127 to 127")
    parser.add_argument("--mismatch-seeds", type=int, nargs=2, metavar=("FIRST", "LAST"),
                        help="offset before and after trim for each seed of the range")
    args = parser.parse_args()
    if args.slicer == "i":
        if args.margin_sweep:
            parser.error("slicer i carries no margin DAC")
        args.margin_codes = []

    run_dir = ROOT / "build" / "runs" / f"slicer_threshold-{args.slicer}-{args.corner}"
    bench = Bench(args.corner, args.slicer, run_dir)
    if args.mismatch_seeds:
        mismatch_run(bench, range(args.mismatch_seeds[0], args.mismatch_seeds[1] + 1))
        return

    trim = {}
    for code in args.trim_codes:
        trim[code] = 1e3 * bench.threshold(code, 0, code * TRIM_GUESS_MV * 1e-3)
        print(f"threshold_trim_{label(code)}_mv = {trim[code]:.3f}", flush=True)

    margin = {}
    if 0 in trim:
        margin[0] = trim[0]
    if args.slicer == "i":
        codes = []
    elif args.margin_sweep:
        codes = list(range(0, MARGIN_TOP + 1)) + list(range(-1, -MARGIN_TOP - 1, -1))
    else:
        codes = ([0] if 0 not in margin else []) + args.margin_codes
    for code in codes:
        if code in margin:
            continue
        neighbour = code - 1 if code > 0 else code + 1
        if neighbour in margin:
            guess = margin[neighbour] + (MARGIN_GUESS_MV if code > 0 else -MARGIN_GUESS_MV)
            value = bench.threshold(0, code, guess * 1e-3, width=0.004)
        else:
            value = bench.threshold(0, code, code * MARGIN_GUESS_MV * 1e-3)
        margin[code] = 1e3 * value
        print(f"threshold_margin_{label(code)}_mv = {margin[code]:.3f}", flush=True)

    if {0, 1, -1}.issubset(trim):
        print(f"trim_lsb_pos_mv = {trim[1] - trim[0]:.3f}")
        print(f"trim_lsb_neg_mv = {trim[0] - trim[-1]:.3f}")
    if {0, 31, -31}.issubset(trim):
        print(f"trim_range_pos_mv = {trim[31] - trim[0]:.3f}")
        print(f"trim_range_neg_mv = {trim[0] - trim[-31]:.3f}")
        print(f"trim_step_mean_mv = {(trim[31] - trim[-31]) / 62:.3f}")

    top = MARGIN_TOP
    if {0, top, -top}.issubset(margin):
        mean = (margin[top] - margin[-top]) / (2 * top)
        steps = [margin[code + 1] - margin[code] for code in range(-top, top)
                 if code in margin and code + 1 in margin]
        print(f"range_pos_mv = {margin[top] - margin[0]:.3f}")
        print(f"range_neg_mv = {margin[0] - margin[-top]:.3f}")
        print(f"step_mean_mv = {mean:.3f}")
        print(f"step_max_mv = {max(steps):.3f}")
        print(f"step_min_mv = {min(steps):.3f}")
        print(f"step_error_mv = {max(abs(step - mean) for step in steps):.3f}")
        print(f"steps_measured = {len(steps)}")
    print(f"runs = {bench.runs}")


if __name__ == "__main__":
    main()
