"""Corner header, leaf netlist, supply and run folder of a bench: signoff's when it runs us, else the project's build."""
import dataclasses
import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


class CornerError(Exception):
    pass


@dataclasses.dataclass
class CornerInputs:
    name: str
    header: pathlib.Path
    cells: pathlib.Path
    vdd: float
    run_dir: pathlib.Path
    spiceinit: str


def supply(text, source):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", text, re.M)
    if len(found) != 1:
        raise CornerError(f"{source} sets no single vdd")
    return float(found[0])


def subcircuits(text):
    """(lower-case name, text) of every .subckt block in a netlist."""
    blocks = re.findall(r"^(\.subckt\s+(\S+).*?^\.ends.*?$)", text, re.M | re.I | re.S)
    return [(name.lower(), block) for block, name in blocks]


def from_signoff(run_dir):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", "")).resolve()
    for path in (header, cells):
        if not path.is_file():
            raise CornerError(f"missing input {path}")
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise CornerError("signoff gave no SIGNOFF_CORNER")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise CornerError("signoff gave no numeric SIGNOFF_VDD") from None
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CornerError("PDK_ROOT is not set")
    folder = pathlib.Path(run_dir or os.environ["SIGNOFF_DIR"]).resolve()
    spiceinit = f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    return name, header, cells, vdd, folder, spiceinit


def from_build(corner, run_dir, bench, stand_ins, keep):
    if not corner:
        raise CornerError("no corner: give --corner outside signoff")
    header = ROOT / "build" / "corners" / f"{corner}.spice"
    if not header.is_file():
        raise CornerError(f"no corner header {header} (make corners)")
    vdd = supply(header.read_text(), header)
    spiceinit_file = ROOT / "build" / "spiceinit"
    if not spiceinit_file.is_file():
        raise CornerError(f"no {spiceinit_file} (make build/spiceinit)")
    folder = pathlib.Path(run_dir or ROOT / "build" / "runs" / f"{bench}-{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # leaves, with stand-ins in place of the blocks they define
    leaves = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not leaves:
        raise CornerError("no leaf netlists in build/xschem (make netlists)")
    kept = {name.lower() for name in keep}
    replacements = []
    for path in stand_ins:
        replacements += [block for block in subcircuits(pathlib.Path(path).read_text()) if block[0] not in kept]
    replaced = {name for name, _ in replacements}
    parts = [leaf.read_text() for leaf in leaves if leaf.stem.lower() not in replaced]
    cells = folder / "cells.spice"
    cells.write_text("\n".join(parts + [text for _, text in replacements]) + "\n")
    return corner, header.resolve(), cells, vdd, folder, spiceinit_file.read_text()


def read(corner=None, run_dir=None, bench="bench", stand_ins=(), keep=()):
    """The inputs of one bench run at a corner; stand_ins are netlists whose subcircuits replace leaves."""
    if os.environ.get("SIGNOFF_HEADER"):
        if stand_ins:
            raise CornerError("stand-in leaves are for runs outside signoff")
        found = from_signoff(run_dir)
    else:
        found = from_build(corner, run_dir, bench, stand_ins, keep)
    name, header, cells, vdd, folder, spiceinit = found
    folder.mkdir(parents=True, exist_ok=True)
    return CornerInputs(name=name, header=header, cells=cells, vdd=vdd, run_dir=folder, spiceinit=spiceinit)
