"""Reset test of the controller rx_ctrl in Icarus: output bits left unknown after reset."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULES = ["regs", "prbs7_check", "dfe_lms", "offset_cal", "margin_scan", "rx_ctrl"]
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
SEED = 20261220
CYCLES = 512
TRAINING_LIMIT = 80000
FIGURES = ["unknown_outputs", "cycles_checked"]
TRAINING_FIGURES = FIGURES + ["training_words", "training_failed"]


class SimulationError(Exception):
    pass


def rtl_sources(rtl_dir):
    sources = [pathlib.Path(rtl_dir) / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SimulationError(f"missing RTL: {', '.join(missing)}")
    return sources


def simulate(sources, top, work_dir, plusargs=()):
    """Compile with iverilog -g2012 and run with vvp; returns what the testbench printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found")
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / f"{top}.vvp"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(TESTBENCH.parent), "-o", str(image), "-s", top, *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=work_dir)
    (work_dir / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"vvp failed:\n{ran.stdout}\n{ran.stderr}")
    return ran.stdout


def parse_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"no single line '{name} = N' in the simulation output")
        figures[name] = int(found[0])
    return figures


def run(rtl_dir, work_dir, seed=SEED, cycles=CYCLES):
    sources = rtl_sources(rtl_dir) + [TESTBENCH]
    text = simulate(sources, "reset_tb", work_dir, [f"+seed={seed}", f"+cycles={cycles}"])
    figures = parse_figures(text, FIGURES)
    if figures["cycles_checked"] != cycles:
        raise SimulationError(f"checked {figures['cycles_checked']} cycles, not {cycles}")
    return figures


def run_training(rtl_dir, work_dir, seed=SEED, limit=TRAINING_LIMIT):
    """One run without register writes through a whole training; fails unless training succeeds."""
    sources = rtl_sources(rtl_dir) + [TESTBENCH]
    text = simulate(sources, "reset_tb", pathlib.Path(work_dir) / "training",
                    [f"+seed={seed}", f"+cycles={limit}", "+training=1"])
    figures = parse_figures(text, TRAINING_FIGURES)
    if figures["training_words"] < 0:
        raise SimulationError(f"training did not end in {limit} words")
    if figures["training_failed"]:
        raise SimulationError("training ended in cal_fail or scan_fail, so it skipped its last steps")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/logic_reset)")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--training-limit", type=int, default=TRAINING_LIMIT,
                        help="word limit of the run through a whole training")
    args = parser.parse_args(argv)

    # no corner bears on this test, so the SIGNOFF_* corner values are not read
    work_dir = args.work or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_reset")
    try:
        random = run(args.rtl, work_dir, args.seed, args.cycles)
        training = run_training(args.rtl, work_dir, args.seed, args.training_limit)
    except SimulationError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {random['unknown_outputs'] + training['unknown_outputs']}")
    print(f"cycles_checked = {random['cycles_checked'] + training['cycles_checked']}")
    print(f"training_words = {training['training_words']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
