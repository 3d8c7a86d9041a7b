"""Copy a characterised parameter file into tests/cases with a first key saying how it was made."""
import argparse
import datetime
import json
import pathlib
import sys

from model import params as model_params

DEFAULT = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / "params_tt.json"


SIGNIFICANT = 7


def rounded(value):
    """Every float to SIGNIFICANT digits, far below the model's own error, so the file stays small."""
    if isinstance(value, float):
        return float(f"{value:.{SIGNIFICANT}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def stamp(source, target, command, date=None):
    """Write source's parameters to target behind a 'generated' key; the result must load."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    params = model_params.load(source)
    if params.origin.startswith("synthetic"):
        raise model_params.ParamsError(f"{source}: a synthetic stand-in, not a characterisation")
    date = date or datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    data = {"generated": f"generated file, do not edit: `{command}` on {date} "
                         f"(benches.characterise at corner {params.corner}, schematic leaves)"}
    data.update(rounded(model_params.to_dict(params)))

    # through a temporary file, so a failure never leaves a partial one
    temporary = target.with_name(target.name + ".partial")
    temporary.write_text(json.dumps(data, allow_nan=False) + "\n")
    model_params.load(temporary)
    temporary.replace(target)
    return data["generated"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="parameter file written by benches.characterise")
    parser.add_argument("target", nargs="?", default=str(DEFAULT))
    parser.add_argument("--command", required=True, help="the command that re-creates the file")
    args = parser.parse_args(argv)
    try:
        print(stamp(args.source, args.target, args.command))
    except (model_params.ParamsError, OSError) as error:
        print(f"params_file: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
