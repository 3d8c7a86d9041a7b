import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "netlist_check.py"


def netlist_check(top, *files, cwd=ROOT):
    return subprocess.run(
        [sys.executable, str(SCRIPT), top, *map(str, files)],
        cwd=cwd, capture_output=True, text=True, check=False,
    )


def reported(result):
    return dict(line.split(": ", 1) for line in result.stdout.splitlines() if not line.startswith("netlist_check"))


def test_clean_hierarchy_passes():
    result = netlist_check("lane", CASES / "netlist_clean.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    # a pair of 4 elements, two inverters of 3, a tail device and a wire capacitor
    assert "12 elements below lane" in result.stdout


def test_clean_hierarchy_passes_from_another_folder(tmp_path):
    result = netlist_check("LANE", CASES / "netlist_clean.sp", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_behavioural_source_two_levels_down_fails_with_its_path():
    result = netlist_check("lane", CASES / "netlist_bsource.sp")
    assert result.returncode == 1
    found = reported(result)
    assert list(found) == ["lane.xmid.xleaf.bgain"]
    assert found["lane.xmid.xleaf.bgain"].startswith("behavioural source")


def test_xspice_element_fails():
    result = netlist_check("lane", CASES / "netlist_xspice.sp")
    assert result.returncode == 1
    assert reported(result)["lane.agate"].startswith("XSPICE model")


def test_missing_subcircuit_fails():
    result = netlist_check("lane", CASES / "netlist_missing.sp")
    assert result.returncode != 0
    assert "level_shifter" in reported(result)["lane.xlost"]


def test_every_kind_of_forbidden_element_is_reported():
    result = netlist_check("lane", CASES / "netlist_mixed.sp")
    assert result.returncode == 1
    found = {path: reason.split(" (")[0] for path, reason in reported(result).items()}
    assert found == {
        "lane.vbias": "voltage source",
        "lane.ibias": "current source",
        "lane.eamp": "voltage-controlled voltage source",
        "lane.sw1": "voltage-controlled switch",
        "lane.t1": "ideal transmission line",
        "lane.nslow": "device of model nmos_slvt",
        "lane.rload": "resistor with a value that depends on the circuit",
    }


def test_missing_top_fails():
    result = netlist_check("rx_lane", CASES / "netlist_clean.sp")
    assert result.returncode != 0
    assert "rx_lane" in result.stderr


def test_unreadable_file_fails(tmp_path):
    result = netlist_check("lane", tmp_path / "absent.sp")
    assert result.returncode != 0

    broken = tmp_path / "broken.sp"
    broken.write_text(".include no_such_file.sp\n.subckt lane a b\nr1 a b 1k\n.ends\n")
    result = netlist_check("lane", broken)
    assert result.returncode != 0
    assert "no_such_file.sp" in result.stderr


def lane_netlists():
    levels = sorted((ROOT / "netlist").glob("*.sp"))
    assert ROOT / "netlist" / "rx_lane.sp" in levels, "netlist/rx_lane.sp is missing"
    return levels


def test_lane_holds_only_transistors_resistors_and_capacitors():
    # the leaves are netlisted by make before the tests run, so their absence is a failure
    leaves = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    assert leaves, "no leaf netlists in build/xschem"
    result = netlist_check("rx_lane", *lane_netlists(), *leaves)
    assert result.returncode == 0, result.stdout + result.stderr


def test_lane_of_behavioural_leaves_fails():
    result = netlist_check("rx_lane", *lane_netlists(), CASES / "behavioural_leaves.sp")
    assert result.returncode == 1, result.stdout + result.stderr
    assert any(reason.startswith("behavioural source") for reason in reported(result).values())


@pytest.mark.parametrize(
    "text",
    [
        ".subckt lane a b\nr1 a b 1k\n",
        ".subckt lane a b\nr1 a b 1k\n.ends\n.ends\n",
        "+ a b\n.subckt lane a b\n.ends\n",
    ],
)
def test_malformed_netlist_fails(tmp_path, text):
    path = tmp_path / "malformed.sp"
    path.write_text(text)
    assert netlist_check("lane", path).returncode != 0
