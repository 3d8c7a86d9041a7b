import pytest

from benches import corner_inputs


@pytest.fixture
def project(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(corner_inputs, "ROOT", tmp_path)
    (tmp_path / "build" / "corners").mkdir(parents=True)
    (tmp_path / "build" / "xschem").mkdir()
    (tmp_path / "build" / "corners" / "ss_hot.spice").write_text(".temp 100\n.param vdd=0.63\n")
    (tmp_path / "build" / "spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "build" / "xschem" / "alpha.spice").write_text(".subckt alpha a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "build" / "xschem" / "beta.spice").write_text(".subckt beta a b\nr1 a b 2k\n.ends\n")
    return tmp_path


def signoff_env(monkeypatch, tmp_path, **changes):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.665\n")
    cells.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "ff_cold",
              "SIGNOFF_VDD": "0.77", "SIGNOFF_DIR": str(tmp_path / "run"), "PDK_ROOT": "/nokit"}
    values.update(changes)
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    return header, cells


def test_signoff_inputs_come_from_the_environment(project, monkeypatch):
    header, cells = signoff_env(monkeypatch, project)
    found = corner_inputs.read("tt", None, "lane")
    # signoff's corner and supply win over the caller's and the header's
    assert (found.name, found.header, found.cells, found.vdd) == ("ff_cold", header, cells, 0.77)
    assert found.run_dir == project / "run" and found.run_dir.is_dir()
    assert "/nokit/asap7/models/osdi/bsimcmg.osdi" in found.spiceinit


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "0.7V"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER"),
    ({"PDK_ROOT": None}, "PDK_ROOT"),
    ({"SIGNOFF_NETLIST": "/nokit/missing.spice"}, "missing input"),
])
def test_signoff_inputs_missing_or_garbled_fail(project, monkeypatch, change, message):
    signoff_env(monkeypatch, project, **change)
    with pytest.raises(corner_inputs.CornerError, match=message):
        corner_inputs.read(None, None, "lane")


def test_build_inputs_join_the_leaves_and_read_the_header(project):
    found = corner_inputs.read("ss_hot", None, "margin_dac")
    assert found.name == "ss_hot" and found.vdd == 0.63
    assert found.run_dir == project / "build" / "runs" / "margin_dac-ss_hot"
    text = found.cells.read_text()
    assert "r1 a b 1k" in text and "r1 a b 2k" in text
    assert found.spiceinit == "set num_threads=1\n"


def test_stand_in_replaces_its_leaf_unless_kept(project):
    stand_in = project / "stand_in.spice"
    stand_in.write_text(".subckt BETA a b\nr1 a b 9k\n.ends\n.subckt alpha a b\nr1 a b 7k\n.ends\n")
    text = corner_inputs.read("ss_hot", project / "run", "lane", stand_ins=[stand_in], keep=["alpha"]).cells.read_text()
    assert "r1 a b 9k" in text and "r1 a b 2k" not in text
    assert "r1 a b 1k" in text and "r1 a b 7k" not in text


def test_build_inputs_missing_or_garbled_fail(project):
    with pytest.raises(corner_inputs.CornerError, match="no corner"):
        corner_inputs.read(None, None, "lane")
    with pytest.raises(corner_inputs.CornerError, match="no corner header"):
        corner_inputs.read("nokit_corner", None, "lane")
    (project / "build" / "corners" / "ss_hot.spice").write_text(".temp 100\n")
    with pytest.raises(corner_inputs.CornerError, match="no single vdd"):
        corner_inputs.read("ss_hot", None, "lane")
    (project / "build" / "corners" / "ss_hot.spice").write_text(".param vdd=0.63\n.param vdd=0.7\n")
    with pytest.raises(corner_inputs.CornerError, match="no single vdd"):
        corner_inputs.read("ss_hot", None, "lane")
    (project / "build" / "corners" / "ss_hot.spice").write_text(".param vdd=0.63\n")
    for leaf in (project / "build" / "xschem").glob("*.spice"):
        leaf.unlink()
    with pytest.raises(corner_inputs.CornerError, match="no leaf netlists"):
        corner_inputs.read("ss_hot", None, "lane")


def test_stand_ins_refused_under_signoff(project, monkeypatch):
    signoff_env(monkeypatch, project)
    with pytest.raises(corner_inputs.CornerError, match="outside signoff"):
        corner_inputs.read(None, None, "lane", stand_ins=[project / "stand_in.spice"])
