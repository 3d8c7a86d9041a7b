#!/usr/bin/env python3
"""Write an ngspice header for one corner of the locked limits file, for block testbenches."""
import argparse
import os
import pathlib
import sys
import tomllib

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def header(corner, pdk_root, wire_scale=None):
    params = dict(corner["params"])
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    lines = [
        f"* corner {corner['name']}",
        f".include {pdk_root}/asap7/models/ngspice/{MODEL_FILES[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("limits")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("corner_header: PDK_ROOT is not set")
    with open(args.limits, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if args.corner not in corners:
        sys.exit(f"corner_header: no corner {args.corner} in {args.limits}")
    pathlib.Path(args.output).write_text(header(corners[args.corner], pdk_root, args.wire_scale))


if __name__ == "__main__":
    main()
