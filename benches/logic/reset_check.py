"""Every flop of a Yosys JSON netlist must have an asynchronous reset (or set) to a constant."""
import argparse
import json
import pathlib
import re
import shutil
import subprocess
import sys

# Yosys cells that hold state; anything else is taken as combinational
STORAGE = re.compile(r"ff|latch|^\$sr$|^\$_sr_|^\$mem", re.IGNORECASE)

# fine-grained flops with their asynchronous control pins
FINE_RESET = [
    (re.compile(r"^\$_DFF_[NP][NP][01]_$"), ("R",)),
    (re.compile(r"^\$_DFFE_[NP][NP][01][NP]_$"), ("R",)),
    (re.compile(r"^\$_DFFSR_[NP][NP][NP]_$"), ("S", "R")),
    (re.compile(r"^\$_DFFSRE_[NP][NP][NP][NP]_$"), ("S", "R")),
    (re.compile(r"^\$_ALDFF_[NP][NP]_$"), ("L",)),
    (re.compile(r"^\$_ALDFFE_[NP][NP][NP]_$"), ("L",)),
]


class NetlistError(Exception):
    pass


def constant(bit):
    return isinstance(bit, str)


def driven(bits):
    return bool(bits) and all(isinstance(bit, int) for bit in bits)


def known(bits):
    return bool(bits) and all(bit in ("0", "1") for bit in bits)


def flop_problem(cell):
    """None for a flop with a usable asynchronous reset, else what is wrong with it."""
    kind = cell["type"]
    pins = cell["connections"]
    parameters = cell.get("parameters", {})

    for pattern, controls in FINE_RESET:
        if pattern.match(kind):
            if not any(driven(pins.get(pin, [])) for pin in controls):
                return f"{kind} with its asynchronous pin tied to a constant"
            if kind.startswith("$_ALDFF") and not known(pins.get("AD", [])):
                return f"{kind} that loads a signal or an unknown value, not a reset value"
            return None

    # coarse cells, before techmap
    if kind in ("$adff", "$adffe"):
        if not driven(pins.get("ARST", [])):
            return f"{kind} with ARST tied to a constant"
        if not set(str(parameters.get("ARST_VALUE", "x"))) <= {"0", "1"}:
            return f"{kind} whose reset value is not 0 or 1"
        return None
    if kind in ("$aldff", "$aldffe"):
        if not driven(pins.get("ALOAD", [])):
            return f"{kind} with ALOAD tied to a constant"
        if not known(pins.get("AD", [])):
            return f"{kind} that loads a signal or an unknown value, not a reset value"
        return None
    if kind in ("$dffsr", "$dffsre"):
        for set_bit, clear_bit in zip(pins.get("SET", []), pins.get("CLR", [])):
            if constant(set_bit) and constant(clear_bit):
                return f"{kind} with a bit whose set and clear are both constant"
        return None
    return f"{kind}, a flop or latch without an asynchronous reset"


def read_netlist(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a JSON netlist ({error})") from error
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path}: no modules in the netlist")
    return modules


def check(path, top=None):
    """(flops, problems) over every module; problems are 'module/cell (src): text'."""
    modules = read_netlist(path)
    if top and top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    flops = 0
    problems = []
    for module_name, module in modules.items():
        cells = module.get("cells")
        if not isinstance(cells, dict):
            raise NetlistError(f"{path}: module {module_name} has no cell list")
        for cell_name, cell in cells.items():
            if not isinstance(cell, dict) or not isinstance(cell.get("type"), str) \
                    or not isinstance(cell.get("connections"), dict):
                raise NetlistError(f"{path}: cell {cell_name} of {module_name} has no type or connections")
            kind = cell["type"]
            if kind in modules:
                continue
            if not kind.startswith("$"):
                raise NetlistError(f"{path}: cell {cell_name} of {module_name} is of unknown type {kind}")
            if not STORAGE.search(kind):
                continue
            flops += 1
            problem = flop_problem(cell)
            if problem:
                source = cell.get("attributes", {}).get("src", "no source")
                problems.append(f"{module_name}/{cell_name} ({source}): {problem}")
    return flops, problems


def synthesise(sources, top, work_dir):
    """The Yosys steps of `make rtl`: JSON after proc and after synth; returns both paths."""
    if shutil.which("yosys") is None:
        raise NetlistError("yosys not found")
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    elaborated, synthesised = work_dir / f"{top}_proc.json", work_dir / f"{top}_synth.json"
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; proc; write_json {elaborated}; "
              f"synth -top {top}; write_json {synthesised}")
    ran = subprocess.run(["yosys", "-q", "-l", str(work_dir / "yosys.log"), "-p", script],
                         capture_output=True, text=True)
    if ran.returncode != 0:
        raise NetlistError(f"yosys failed:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    return elaborated, synthesised


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="Yosys JSON netlists (write_json)")
    parser.add_argument("--top", help="a module every netlist must hold")
    args = parser.parse_args(argv)

    failed = False
    for path in args.netlists:
        try:
            flops, problems = check(path, args.top)
        except NetlistError as error:
            print(f"reset_check: {error}", file=sys.stderr)
            return 2
        for problem in problems:
            print(f"reset_check: {problem}", file=sys.stderr)
        print(f"{pathlib.Path(path).name}: flops = {flops}, without asynchronous reset = {len(problems)}")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
