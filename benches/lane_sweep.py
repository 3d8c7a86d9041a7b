"""Sweep the lane bench over sampling phase and codes, one run folder and one ngspice thread a run."""
import argparse
import concurrent.futures
import itertools
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ["bit_errors", "bits_checked", "eye_height_mv", "eye_height_i_mv", "eye_height_q_mv",
           "pair_peak_mv", "energy_pj_per_bit", "lane_cpu_s"]


def parse_values(text, kind=float):
    return [kind(value) for value in text.split(",")] if text else [None]


def run_point(corner, out, phase, codes, extra):
    name = "_".join([f"ph{phase:g}"] + [f"{key}{value}" for key, value in codes.items()])
    run_dir = out / name
    command = [sys.executable, "-m", "benches.lane", "--corner", corner, "--run-dir", str(run_dir)]
    if phase is not None:
        command += ["--phase-ps", str(phase)]
    for key, value in codes.items():
        command += ["--set", f"{key}={value}"]
    command += extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    if result.returncode != 0 or "bit_errors" not in figures:
        return phase, codes, None, (result.stderr.strip().splitlines() or ["no output"])[-1]
    return phase, codes, figures, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--phase", default="", help="comma-separated phases in ps")
    for code in ("pole", "mix", "tap", "trim_i", "trim_q", "margin"):
        parser.add_argument(f"--{code}", default="", help=f"comma-separated {code} codes")
    args, extra = parser.parse_known_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    axes = {code: parse_values(getattr(args, code), int)
            for code in ("pole", "mix", "tap", "trim_i", "trim_q", "margin")}
    points = []
    for phase in parse_values(args.phase):
        for values in itertools.product(*axes.values()):
            codes = {code: value for code, value in zip(axes, values) if value is not None}
            points.append((phase, codes))

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_point, args.corner, out, phase, codes, extra) for phase, codes in points]
        for future in concurrent.futures.as_completed(futures):
            rows.append(future.result())

    code_names = sorted({key for _, codes, _, _ in rows for key in codes})
    header = ["phase_ps"] + code_names + FIGURES
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for phase, codes, figures, problem in sorted(rows, key=lambda row: (row[0] or 0, list(row[1].values()))):
        cells = [f"{phase:g}" if phase is not None else "file"] + [str(codes.get(name, "")) for name in code_names]
        if figures is None:
            cells += ["failed: " + problem] + [""] * (len(FIGURES) - 1)
        else:
            cells += [f"{figures.get(name, float('nan')):.4g}" for name in FIGURES]
        lines.append("| " + " | ".join(cells) + " |")
    table = "\n".join(lines) + "\n"
    (out / "sweep.md").write_text(f"Lane sweep at {args.corner}, made by benches/lane_sweep.py\n\n" + table)
    print(table)


if __name__ == "__main__":
    main()
