import pathlib
import shutil
import subprocess

import pytest

from benches import logic_reset

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "reset_override_unreset.patch"


def copy_rtl(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path / "rtl"


def test_clean_rtl_has_no_unknown_outputs(tmp_path):
    figures = logic_reset.run(ROOT / "rtl", tmp_path / "work", cycles=128)
    assert figures == {"unknown_outputs": 0, "cycles_checked": 128}


def test_register_without_reset_is_seen(tmp_path):
    rtl = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], check=True,
                   capture_output=True)
    assert "override   <= 1'b0;" not in (rtl / "regs.sv").read_text()
    figures = logic_reset.run(rtl, tmp_path / "work", cycles=128)
    assert figures["unknown_outputs"] > 0


def test_training_run_reaches_the_end(tmp_path):
    figures = logic_reset.run_training(ROOT / "rtl", tmp_path / "work")
    assert figures["unknown_outputs"] == 0 and figures["training_failed"] == 0
    # 32 codes of at least 64 + 1024 words, the last adaptation of 2048 and two calibrations
    assert 32 * 1088 + 2048 + 2 * 126 < figures["training_words"] < logic_reset.TRAINING_LIMIT
    assert figures["cycles_checked"] == figures["training_words"] + 257


def test_training_run_short_of_the_end_fails(tmp_path):
    with pytest.raises(logic_reset.SimulationError, match="did not end"):
        logic_reset.run_training(ROOT / "rtl", tmp_path / "work", limit=20000)


def test_command_prints_figures(tmp_path):
    ran = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "benches.logic_reset",
                          "--work", str(tmp_path), "--cycles", "64"],
                         cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode == 0
    lines = ran.stdout.splitlines()
    assert lines[0] == "unknown_outputs = 0"
    words = int(lines[2].removeprefix("training_words = "))
    assert lines[1] == f"cycles_checked = {64 + words + 257}"
    assert len(lines) == 3


def test_corner_is_ignored(tmp_path):
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "105"}
    ran = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "benches.logic_reset",
                          "--cycles", "64"], cwd=ROOT, env=environment, capture_output=True,
                         text=True)
    assert ran.returncode == 0
    assert "unknown_outputs = 0" in ran.stdout
    assert (tmp_path / "reset_tb.log").is_file()


def test_missing_module_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "dfe_lms.sv").unlink()
    with pytest.raises(logic_reset.SimulationError):
        logic_reset.run(rtl, tmp_path / "work", cycles=16)


def test_compile_error_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "regs.sv").write_text((rtl / "regs.sv").read_text().replace("endmodule", ""))
    ran = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "benches.logic_reset",
                          "--rtl", str(rtl), "--work", str(tmp_path / "work")],
                         cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode != 0
    assert "unknown_outputs" not in ran.stdout


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_reset.SimulationError, match="iverilog"):
        logic_reset.run(ROOT / "rtl", tmp_path / "work", cycles=16)


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "unknown_outputs = x\ncycles_checked = 4\n",
    "unknown_outputs = 0\nunknown_outputs = 1\ncycles_checked = 4\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(logic_reset.SimulationError):
        logic_reset.parse_figures(text, logic_reset.FIGURES)


def test_training_figures_need_every_line():
    text = "unknown_outputs = 0\ncycles_checked = 4\ntraining_words = 3\n"
    with pytest.raises(logic_reset.SimulationError):
        logic_reset.parse_figures(text, logic_reset.TRAINING_FIGURES)
