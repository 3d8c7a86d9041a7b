"""Controller bench: rx_ctrl in Icarus with its loops closed through the lane model."""
import argparse
import json
import pathlib
import resource
import sys
import time

from benches.logic.run import ROOT, BenchError, build_root, read_details, read_results, simulate

PARAMS = ROOT / "tests" / "cases" / "params_tt.json"

CASES = [
    "calibration",
    "calibration_saturation",
    "calibration_timeout",
    "tap_adaptation",
    "prbs7_clean",
    "prbs7_zeros",
    "prbs7_ones",
    "registers",
    "scan_pick",
    "slicer_e_stuck",
    "slicer_i_stuck",
    "offset_follows_mix",
    "glitch_after_margin_change",
]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def describe(path):
    """The file's 'generated' line, else its origin; a synthetic stand-in says so."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError):
        return "parameters unreadable here; the cases will fail on them"
    return data.get("generated") or data.get("origin") or "parameters of unknown origin"


def tally(outcome, details, cases=CASES):
    """One (name, passed, text) a case; a case with no result in the file failed."""
    rows = []
    for name in cases:
        record = details.get(name, {})
        text = "; ".join(record.get("failures", []) + record.get("notes", []))
        if name not in outcome:
            rows.append((name, False, "no result: " + (text or "the case did not run")))
        else:
            rows.append((name, outcome[name], text))
    for name in sorted(set(outcome) - set(cases)):
        rows.append((name, False, "a test outside the list of cases"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS),
                        help="characterised model parameters (JSON); default tests/cases/params_tt.json")
    parser.add_argument("--case", action="append", help="run only this case (repeatable), for debugging")
    args = parser.parse_args(argv)

    cases = args.case or CASES
    unknown = set(cases) - set(CASES)
    if unknown:
        parser.error(f"no case {', '.join(sorted(unknown))}")

    build_dir = build_root("bench")
    details_file = build_dir / "cases.jsonl"
    build_dir.mkdir(parents=True, exist_ok=True)
    details_file.unlink(missing_ok=True)
    settings = {"details": details_file}
    params = pathlib.Path(args.params).resolve()
    if not params.is_file():
        print(f"logic_bench: no parameters file {params}", file=sys.stderr)
        return 2
    settings["params"] = params
    print(f"# model parameters: {params}")
    print(f"# {describe(params)}")
    print("# rx_ctrl in Icarus (cocotb), loops closed through model.bitsim.LaneSim, one word of latency")

    start = time.monotonic()
    try:
        results = simulate("benches.logic.cases", build_dir, settings,
                           testcase=cases if args.case else None)
        outcome = read_results(results)
        details = read_details(details_file)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        log = build_dir / "sim.log"
        if log.is_file():
            print("\n".join(log.read_text(errors="replace").splitlines()[-20:]), file=sys.stderr)
        return 1

    rows = tally(outcome, details, cases)
    for name, passed, text in rows:
        print(f"# case {name}: {'pass' if passed else 'fail'}" + (f" ({text})" if text else ""))
    print(f"failures = {sum(not passed for _, passed, _ in rows)}")
    print(f"cases = {len(rows)}")
    print(f"logic_bench_cpu_s = {cpu_seconds():.1f}")
    print(f"logic_bench_wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
