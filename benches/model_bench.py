"""Statistical eye of the lane at the codes that rx_ctrl finds on the model, at one corner."""
import argparse
import os
import pathlib
import time

from benches.training import ROOT, print_eye, trained


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of build/corners when not run by signoff")
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        run_dir = pathlib.Path(args.run_dir or ROOT / "build" / "runs" / f"model-{args.corner}").resolve()
    started = time.process_time()
    params, codes, skew, eye, child_cpu = trained(run_dir, args.corner)
    print_eye(codes, skew, eye, params)
    print(f"model_cpu_s = {child_cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
