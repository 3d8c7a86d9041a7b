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


# One run of the command, as signoff runs it at a corner, serves the three tests below.
@pytest.fixture(scope="module")
def command_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff_dir")
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "105"}
    ran = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "benches.logic_reset",
                          "--cycles", "64"], cwd=ROOT, env=environment, capture_output=True, text=True)
    return ran, folder


def test_training_run_reaches_the_end(command_run):
    ran, folder = command_run
    assert ran.returncode == 0
    figures = logic_reset.parse_figures((folder / "training" / "reset_tb.log").read_text(),
                                        logic_reset.TRAINING_FIGURES)
    assert figures["unknown_outputs"] == 0 and figures["training_failed"] == 0
    # 32 codes of at least 64 + 1024 words, the last adaptation of 2048 and two calibrations
    assert 32 * 1088 + 2048 + 2 * 126 < figures["training_words"] < logic_reset.TRAINING_LIMIT
    assert figures["cycles_checked"] == figures["training_words"] + 257


def test_training_run_short_of_the_end_fails(tmp_path):
    with pytest.raises(logic_reset.SimulationError, match="did not end"):
        logic_reset.run_training(ROOT / "rtl", tmp_path / "work", limit=20000)


def test_command_prints_figures(command_run):
    ran, _ = command_run
    assert ran.returncode == 0
    lines = ran.stdout.splitlines()
    assert lines[0] == "unknown_outputs = 0"
    words = int(lines[2].removeprefix("training_words = "))
    assert lines[1] == f"cycles_checked = {64 + words + 257}"
    assert len(lines) == 3


def test_corner_is_ignored(command_run):
    ran, folder = command_run
    assert ran.returncode == 0
    assert "unknown_outputs = 0" in ran.stdout
    assert (folder / "reset_tb.log").is_file()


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
