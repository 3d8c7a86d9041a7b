import json
import os
import pathlib
import shutil
import subprocess

import pytest

from benches.logic import reset_check

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "reset_removed.patch"

ALL_RESET = """
module tiny (input logic clk, input logic rst_n, input logic [3:0] d, input logic load,
             output logic [3:0] q, output logic flag);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q    <= 4'd0;
      flag <= 1'b1;
    end else begin
      if (load)
        q <= d;
      flag <= ^d;
    end
  end
endmodule
"""

# flag is left out of the reset branch, as a typing slip would leave it
ONE_UNRESET = ALL_RESET.replace("      flag <= 1'b1;\n", "")

SYNC_RESET = """
module tiny (input logic clk, input logic rst_n, input logic d, output logic q);
  always_ff @(posedge clk) begin
    if (!rst_n)
      q <= 1'b0;
    else
      q <= d;
  end
endmodule
"""

LATCH = """
module tiny (input logic gate, input logic d, output logic q);
  always_latch begin
    if (gate)
      q = d;
  end
endmodule
"""


def netlists(tmp_path, text):
    source = tmp_path / "tiny.sv"
    source.write_text(text)
    return reset_check.synthesise([source], "tiny", tmp_path / "work")


def test_all_reset_passes(tmp_path):
    for path in netlists(tmp_path, ALL_RESET):
        flops, problems = reset_check.check(path, "tiny")
        assert problems == []
        assert flops >= 1
    # five bits after techmap
    assert reset_check.check(tmp_path / "work" / "tiny_synth.json")[0] == 5


def test_one_unreset_flop_fails(tmp_path):
    elaborated, _ = netlists(tmp_path, ONE_UNRESET)
    flops, problems = reset_check.check(elaborated)
    assert len(problems) == 1
    assert "flag" in problems[0]


@pytest.mark.parametrize("text", [SYNC_RESET, LATCH])
def test_sync_reset_and_latch_fail(tmp_path, text):
    elaborated, synthesised = netlists(tmp_path, text)
    assert reset_check.check(elaborated)[1]
    assert reset_check.check(synthesised)[1]


def cell(kind, connections, parameters=None):
    return {"type": kind, "connections": connections, "parameters": parameters or {}}


@pytest.mark.parametrize("flop, good", [
    (cell("$_DFF_PN0_", {"C": [2], "D": [3], "Q": [4], "R": [5]}), True),
    (cell("$_DFF_PN0_", {"C": [2], "D": [3], "Q": [4], "R": ["1"]}), False),
    (cell("$_DFFE_PN1P_", {"C": [2], "D": [3], "E": [6], "Q": [4], "R": [5]}), True),
    (cell("$_DFF_P_", {"C": [2], "D": [3], "Q": [4]}), False),
    (cell("$_SDFF_PN0_", {"C": [2], "D": [3], "Q": [4], "R": [5]}), False),
    (cell("$_DLATCH_P_", {"E": [2], "D": [3], "Q": [4]}), False),
    (cell("$aldff", {"ALOAD": [5], "AD": ["0", "1"], "CLK": [2], "D": [3, 7], "Q": [4, 8]}), True),
    (cell("$aldff", {"ALOAD": [5], "AD": ["x"], "CLK": [2], "D": [3], "Q": [4]}), False),
    (cell("$aldff", {"ALOAD": [5], "AD": [9], "CLK": [2], "D": [3], "Q": [4]}), False),
    (cell("$adff", {"ARST": [5], "CLK": [2], "D": [3], "Q": [4]}, {"ARST_VALUE": "0"}), True),
    (cell("$adff", {"ARST": [5], "CLK": [2], "D": [3], "Q": [4]}, {"ARST_VALUE": "x"}), False),
    (cell("$dffe", {"CLK": [2], "D": [3], "EN": [6], "Q": [4]}), False),
])
def test_flop_kinds(flop, good):
    assert (reset_check.flop_problem(flop) is None) == good


def write(tmp_path, data):
    path = tmp_path / "netlist.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.mark.parametrize("data", [
    "",
    "{\"modules\": ",
    {"creator": "Yosys"},
    {"modules": {}},
    {"modules": {"tiny": {"ports": {}}}},
    {"modules": {"tiny": {"cells": {"q": {"type": "$_DFF_PN0_"}}}}},
    {"modules": {"tiny": {"cells": {"q": {"type": "SOME_CELL", "connections": {}}}}}},
])
def test_garbled_netlist_fails(tmp_path, data):
    with pytest.raises(reset_check.NetlistError):
        reset_check.check(write(tmp_path, data))
    assert reset_check.main([str(write(tmp_path, data))]) == 2


def test_missing_netlist_and_top_fail(tmp_path, capsys):
    assert reset_check.main([str(tmp_path / "none.json")]) == 2
    path = write(tmp_path, {"modules": {"tiny": {"cells": {}}}})
    assert reset_check.main([str(path)]) == 0
    assert reset_check.main([str(path), "--top", "rx_ctrl"]) == 2


def make_rtl(tmp_path, patch=None):
    """`make rtl` on a copy of rtl/ and mk/rtl.mk, with this checkout's reset check."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "mk").mkdir()
    shutil.copy(ROOT / "mk" / "rtl.mk", tmp_path / "mk" / "rtl.mk")
    if patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True,
                       capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(["make", "-f", "mk/rtl.mk", "rtl"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_make_rtl_passes_on_the_rtl(tmp_path):
    ran = make_rtl(tmp_path)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert "rx_ctrl_proc.json: flops = " in ran.stdout
    assert "without asynchronous reset = 0" in ran.stdout


def test_make_rtl_fails_on_the_removed_reset(tmp_path):
    ran = make_rtl(tmp_path, FAULT)
    reset_branch = (tmp_path / "rtl" / "margin_scan.sv").read_text().split("end else if (start)")[0]
    assert "trained     <= 1'b0;" not in reset_branch
    assert ran.returncode != 0
    assert "scan.trained" in ran.stderr
    # synth may fold the flop into a constant, so the netlist after proc must show it
    lines = dict(line.split(": ", 1) for line in ran.stdout.splitlines() if ".json: flops = " in line)
    assert lines["rx_ctrl_proc.json"].endswith("without asynchronous reset = 1")
    assert "rx_ctrl_synth.json" in lines
