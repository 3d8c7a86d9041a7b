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


def test_device_without_junction_geometry_fails(tmp_path):
    path = tmp_path / "bare.sp"
    path.write_text(
        ".subckt lane a b vss\n"
        "n1 a b vss vss nmos_lvt l=20n nfin=2 asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * (2 * 27n + 34n)}\n"
        "n2 b a vss vss nmos_lvt l=20n nfin=2\n"
        "n3 a a vss vss nmos_lvt l=20n nfin=2 asej=0 adej=1e-15 psej=1u pdej=1u\n"
        "n4 b b vss vss nmos_lvt l=20n nfin=2 asej={2 * 27n - 54n} adej=1e-15 psej=1u pdej=1u\n"
        "n5 a b vss vss nmos_lvt l=20n nfin=2 asej={w * 34n} adej=1e-15 psej=1u pdej=1u\n"
        "n6 a b vss vss nmos_lvt l=20n nfin=2 asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * (2 * 27n + 34n)} "
        "pdej={2 * (2 * 27n + 34n)}\n"
        ".ends\n"
    )
    result = netlist_check("lane", path)
    assert result.returncode == 1
    found = {name: reason.split(" (")[0] for name, reason in reported(result).items()}
    assert found == {
        "lane.n1": "device without junction geometry",
        "lane.n2": "device without junction geometry",
        "lane.n3": "device with asej not above zero",
        "lane.n4": "device with asej not above zero",
        "lane.n5": "device whose asej can't be read",
    }
    assert "pdej" in reported(result)["lane.n1"] and "asej" not in reported(result)["lane.n1"]


def test_junction_expression_values():
    check = check_module()
    assert check.value("{96 * 27n * 34n}") == pytest.approx(8.8128e-14)
    assert check.value("{2 * (96 * 27n + 34n)}") == pytest.approx(5.252e-6)
    assert check.value("'1.5meg'") == pytest.approx(1.5e6)
    assert check.value("918a") == pytest.approx(9.18e-16)
    assert check.value("0.918e-15") == pytest.approx(9.18e-16)
    for garbled in ("{}", "{nfin * 27n}", "{2 * * 3}", "__import__", "{1/0}"):
        with pytest.raises(ValueError):
            check.value(garbled)


def test_every_built_leaf_device_has_junction_geometry():
    leaves = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    assert leaves, "no leaf netlists in build/xschem"
    devices = 0
    for leaf in leaves:
        netlist = check_module().Netlist()
        netlist.read(leaf)
        for subcircuit in netlist.subcircuits.values():
            for element in subcircuit.elements:
                if element.name.startswith("n"):
                    devices += 1
                    assert check_module().junction_fault(element) is None, f"{leaf.name}: {element.name}"
    assert devices > 500


def check_module():
    sys.path.insert(0, str(SCRIPT.parent))
    import netlist_check

    return netlist_check
