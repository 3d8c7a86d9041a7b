"""Train rx_ctrl in Icarus on the lane model and write the codes it settles on."""
import argparse
import json
import pathlib
import sys

from benches.logic.run import BenchError, build_root, read_results, simulate
from benches.logic_bench import cpu_seconds

WORD_LIMIT = 32 * 4096 + 3 * 4096 + 2048
FIELDS = ["pole", "mix", "tap", "trim_i", "trim_q", "trim_e", "margin", "cal_fail", "scan_fail",
          "scan_margin", "words"]


def parse_offsets(text):
    """'i,q,e' in mV, or None for no offsets."""
    if not text:
        return None
    values = [float(value) for value in text.split(",")]
    if len(values) != 3:
        raise argparse.ArgumentTypeError("offsets are three numbers in mV: i,q,e")
    return dict(zip("iqe", values))


def read_result(path):
    path = pathlib.Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"training result {path} is unreadable: {error}") from error
    missing = [name for name in FIELDS + ["train_done"] if not isinstance(result.get(name), int)]
    if missing:
        raise BenchError(f"training result {path} lacks {', '.join(missing)}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="characterised model parameters (JSON); default model.params.example()")
    parser.add_argument("--out", required=True, help="codes file to write (JSON)")
    parser.add_argument("--trace", help="CSV of word, phase, pole, mix, tap and margin")
    parser.add_argument("--seed", type=int, default=1, help="model noise seed")
    parser.add_argument("--offsets", type=parse_offsets, help="slicer offsets i,q,e in mV (default 0)")
    parser.add_argument("--word-limit", type=int, default=WORD_LIMIT)
    parser.add_argument("--build-dir", help=f"Icarus build folder (default {build_root('train')})")
    args = parser.parse_args(argv)

    build_dir = pathlib.Path(args.build_dir).resolve() if args.build_dir else build_root("train")
    build_dir.mkdir(parents=True, exist_ok=True)
    result_file = build_dir / "training.json"
    result_file.unlink(missing_ok=True)
    settings = {"seed": args.seed, "word_limit": args.word_limit, "result": result_file,
                "offsets": json.dumps(args.offsets or {})}
    if args.params:
        params = pathlib.Path(args.params).resolve()
        if not params.is_file():
            print(f"train: no parameters file {params}", file=sys.stderr)
            return 2
        settings["params"] = params
        print(f"# model parameters: {params}")
    else:
        print("# model parameters: model.params.example(), a synthetic stand-in, not a characterisation")
    if args.trace:
        settings["trace"] = pathlib.Path(args.trace).resolve()

    try:
        outcome = read_results(simulate("benches.logic.training", build_dir, settings))
        if not all(outcome.values()):
            raise BenchError(f"the training test failed; see {build_dir / 'sim.log'}")
        result = read_result(result_file)
    except BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        return 1

    codes = {name: result[name] for name in FIELDS}
    for name in FIELDS:
        print(f"{name} = {codes[name]}")
    print(f"train_cpu_s = {cpu_seconds():.1f}")
    if not result["train_done"]:
        print(f"train: no train_done within {args.word_limit} words, no codes written", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(json.dumps(codes, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
