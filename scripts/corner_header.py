#!/usr/bin/env python3
"""Write an ngspice header for one corner of the locked limits file, or a crossing of one, for block testbenches."""
import argparse
import math
import os
import pathlib
import sys
import tomllib

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class CornerError(Exception):
    pass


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


def load_corners(limits):
    with open(limits, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CornerError(f"{key} = {value!r} is not finite")
    return value


def parse_at(text):
    """temp=105,vdd=0.665 as a dict of numbers, in signoff's `at` form."""
    settings = {}
    for item in text.split(","):
        key, equals, value = item.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key or not value:
            raise CornerError(f"--at item {item!r} is not KEY=VALUE")
        if key in settings:
            raise CornerError(f"--at sets {key} twice")
        try:
            parsed = int(value)
        except ValueError:
            try:
                parsed = float(value)
            except ValueError:
                raise CornerError(f"--at {key}={value} is not a number") from None
        settings[key] = number(key, parsed)
    return settings


def crossed(base, name, at=None, process=None):
    """The base corner under a new name, with temp, vdd, process or its params changed."""
    corner = {**base, "name": name, "params": dict(base["params"])}
    if process is not None:
        if process not in MODEL_FILES:
            raise CornerError(f"no process {process} (one of {', '.join(MODEL_FILES)})")
        corner["process"] = process
    for key, value in (at or {}).items():
        value = number(key, value)
        if key in ("temp", "vdd"):
            corner[key] = value
        elif key in corner["params"]:
            corner["params"][key] = value
        else:
            known = ["temp", "vdd", *corner["params"]]
            raise CornerError(f"no setting {key} at a corner (one of {', '.join(known)})")
    return corner


def load_crossing(path, name, corners):
    with open(path, "rb") as handle:
        crossings = {entry["name"]: entry for entry in tomllib.load(handle).get("crossing", [])}
    if name not in crossings:
        raise CornerError(f"no crossing {name} in {path}")
    entry = crossings[name]
    unknown = set(entry) - {"name", "from", "process", "at"}
    if unknown:
        raise CornerError(f"crossing {name} has unknown keys {', '.join(sorted(unknown))}")
    if entry.get("from") not in corners:
        raise CornerError(f"crossing {name} is from {entry.get('from')!r}, not a locked corner")
    if not isinstance(entry.get("at", {}), dict):
        raise CornerError(f"crossing {name}: at must be a table")
    return crossed(corners[entry["from"]], name, entry.get("at", {}), entry.get("process"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("limits")
    parser.add_argument("corner", help="a locked corner, or with --crossed a crossing's name")
    parser.add_argument("output")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--crossed", metavar="FILE", help="crossings file, such as benches/crossed_corners.toml")
    parser.add_argument("--at", help="settings changed from the corner, such as temp=105,vdd=0.665")
    parser.add_argument("--process", help="process model changed from the corner's")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("corner_header: PDK_ROOT is not set")
    try:
        corners = load_corners(args.limits)
        if args.crossed:
            if args.at or args.process:
                raise CornerError("--crossed takes its settings from the file, not from --at or --process")
            corner = load_crossing(args.crossed, args.corner, corners)
        elif args.corner not in corners:
            raise CornerError(f"no corner {args.corner} in {args.limits}")
        elif args.at or args.process:
            # a crossing is named after its header file
            name = pathlib.Path(args.output).name.removesuffix(".spice")
            corner = crossed(corners[args.corner], name, parse_at(args.at) if args.at else {}, args.process)
        else:
            corner = corners[args.corner]
    except (CornerError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"corner_header: {error}")
    pathlib.Path(args.output).write_text(header(corner, pdk_root, args.wire_scale))


if __name__ == "__main__":
    main()
