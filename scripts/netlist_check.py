#!/usr/bin/env python3
"""List every element below a top subcircuit that is not an nmos_lvt or pmos_lvt device with junction geometry, a resistor or a capacitor."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICE_MODELS = {"nmos_lvt", "pmos_lvt"}
REASONS = {
    "b": "behavioural source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "s": "voltage-controlled switch",
    "w": "current-controlled switch",
    "a": "XSPICE model",
    "v": "voltage source",
    "i": "current source",
    "t": "ideal transmission line",
    "o": "lossy transmission line",
    "u": "distributed RC line",
    "y": "transmission line",
    "p": "coupled transmission line",
}
# a value written in node voltages or branch currents makes R or C behavioural in ngspice
DEPENDENT_VALUE = re.compile(r"\b[vi]\s*\(")
# without these BSIM-CMG leaves the junction capacitance at zero
JUNCTION = ("asej", "adej", "psej", "pdej")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    tokens: list
    location: str


@dataclass
class Subcircuit:
    name: str
    location: str
    elements: list = field(default_factory=list)


@dataclass
class Finding:
    path: str
    reason: str
    location: str


class Netlist:
    def __init__(self, root: Path = ROOT):
        self.root = root
        self.subcircuits: dict[str, Subcircuit] = {}
        self.files: set[Path] = set()

    def read(self, path, included_from: str | None = None) -> None:
        path = Path(path).resolve()
        if path in self.files:
            return
        self.files.add(path)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            where = f"{included_from}: " if included_from else ""
            raise NetlistError(f"{where}can't read {path}: {error}") from error

        open_subcircuits: list[Subcircuit] = []
        in_control = False
        for line, location in logical_lines(text, path):
            keyword = line.split()[0].lower()
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword in (".include", ".inc"):
                self.read(self.include_path(line, path, location), location)
            elif keyword == ".subckt":
                tokens = line.lower().split()
                if len(tokens) < 2:
                    raise NetlistError(f"{location}: .subckt without a name")
                open_subcircuits.append(Subcircuit(tokens[1], location))
            elif keyword == ".ends":
                if not open_subcircuits:
                    raise NetlistError(f"{location}: .ends without .subckt")
                self.define(open_subcircuits.pop())
            elif open_subcircuits and not keyword.startswith("."):
                # a braced or quoted expression stays one token
                joined = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), line.lower())
                tokens = re.sub(r"\s*=\s*", "=", joined).split()
                open_subcircuits[-1].elements.append(Element(tokens[0], tokens, location))
        if open_subcircuits:
            raise NetlistError(f"{open_subcircuits[-1].location}: .subckt {open_subcircuits[-1].name} has no .ends")

    def include_path(self, line: str, path: Path, location: str) -> Path:
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise NetlistError(f"{location}: .include without a file")
        name = parts[1].strip().strip("'\"").replace("@ROOT@", str(self.root))
        candidate = Path(name)
        if not candidate.is_absolute() and (path.parent / candidate).exists():
            candidate = path.parent / candidate
        return candidate

    def define(self, subcircuit: Subcircuit) -> None:
        known = self.subcircuits.get(subcircuit.name)
        if known is None:
            self.subcircuits[subcircuit.name] = subcircuit
            return
        body = [element.tokens for element in subcircuit.elements]
        if body != [element.tokens for element in known.elements]:
            raise NetlistError(
                f"{subcircuit.location}: subcircuit {subcircuit.name} is defined differently at {known.location}"
            )


def logical_lines(text: str, path: Path):
    """Lines with comments removed and + continuations joined, each with its file and first line number."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s|\s\$$|\s//", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield current, f"{path}:{start}"
        current, start = line, number
    if current is not None:
        yield current, f"{path}:{start}"


def positional(tokens: list) -> list:
    return [token for token in tokens if "=" not in token and token != "params:"]


def parameters(tokens: list) -> dict:
    """name=value pairs of an instance line, a braced or quoted value kept whole."""
    text = " ".join(tokens)
    found = {}
    for match in re.finditer(r"(\w+)=(\{[^}]*\}|'[^']*'|\S+)", text):
        found[match.group(1)] = match.group(2)
    return found


def value(text: str) -> float:
    """A number or a constant expression of numbers with SPICE scale suffixes."""
    body = text.strip("{}'\" ")
    if not body or re.search(r"[^0-9a-z.+\-*/() ]", body):
        raise ValueError(text)
    arithmetic = NUMBER.sub(lambda match: f"({match.group(1)}*{SCALE.get(match.group(2) or '', 1.0)!r})", body)
    if re.search(r"[a-df-z]", arithmetic.replace("e-", "").replace("e+", "")):
        raise ValueError(text)
    try:
        return float(eval(arithmetic, {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError, NameError) as error:
        raise ValueError(text) from error


def junction_fault(element: Element) -> str | None:
    given = parameters(element.tokens)
    missing = [name for name in JUNCTION if name not in given]
    if missing:
        return f"device without junction geometry ({', '.join(missing)})"
    for name in JUNCTION:
        try:
            if value(given[name]) <= 0:
                return f"device with {name} not above zero"
        except ValueError:
            return f"device whose {name} can't be read ({given[name]})"
    return None


def judge(element: Element) -> str | None:
    kind = element.name[0]
    if kind in REASONS:
        return REASONS[kind]
    if kind in "rc":
        if DEPENDENT_VALUE.search(" ".join(element.tokens[3:])):
            return f"{'resistor' if kind == 'r' else 'capacitor'} with a value that depends on the circuit"
        return None
    if kind == "n":
        model = positional(element.tokens)[-1]
        if model not in DEVICE_MODELS:
            return f"device of model {model}"
        return junction_fault(element)
    return "element of a kind that the lane must not contain"


def check(netlist: Netlist, top: str):
    """Walk the hierarchy below top; return the findings and the number of elements seen."""
    top = top.lower()
    if top not in netlist.subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")

    findings: list[Finding] = []
    count = 0
    pending = [(top, top, (top,))]
    while pending:
        name, path, chain = pending.pop()
        for element in netlist.subcircuits[name].elements:
            here = f"{path}.{element.name}"
            if element.name[0] != "x":
                count += 1
                reason = judge(element)
                if reason:
                    findings.append(Finding(here, reason, element.location))
                continue
            words = positional(element.tokens)
            child = words[-1] if len(words) > 1 else ""
            if child not in netlist.subcircuits:
                findings.append(Finding(here, f"instance of subcircuit {child or '?'}, which is not defined", element.location))
            elif child in chain:
                findings.append(Finding(here, f"instance of {child} inside itself", element.location))
            else:
                pending.append((child, here, chain + (child,)))
    return findings, count


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="top subcircuit, e.g. rx_lane")
    parser.add_argument("files", nargs="+", help="netlists that define it and everything below it")
    arguments = parser.parse_args(argv)

    netlist = Netlist()
    try:
        for path in arguments.files:
            netlist.read(path)
        findings, count = check(netlist, arguments.top)
    except NetlistError as error:
        print(f"netlist_check: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(f"{finding.path}: {finding.reason} ({finding.location})")
    if findings:
        print(f"netlist_check: {len(findings)} faults below {arguments.top}", file=sys.stderr)
        return 1
    print(f"netlist_check: {count} elements below {arguments.top}, all nmos_lvt and pmos_lvt with junction geometry, R or C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
