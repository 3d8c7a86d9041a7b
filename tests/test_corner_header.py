import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "corner_header.py"
LIMITS = ROOT / "signoff" / "rx_lane.limits.toml"
CROSSED = ROOT / "benches" / "crossed_corners.toml"
PDK = "/pdk"


def corner_header(*arguments, pdk=PDK):
    env = {"PATH": "/usr/bin:/bin"}
    if pdk:
        env["PDK_ROOT"] = pdk
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env, check=False)


def written(tmp_path, name, *arguments):
    output = tmp_path / f"{name}.spice"
    result = corner_header(*arguments[:2], output, *arguments[2:])
    assert result.returncode == 0, result.stderr
    return output.read_text().splitlines()


def fails(tmp_path, *arguments):
    output = tmp_path / "out.spice"
    result = corner_header(*arguments[:2], output, *arguments[2:])
    assert result.returncode != 0
    assert result.stderr.startswith("corner_header:")
    assert not output.exists()
    return result.stderr


# locked corners, command line as before

def test_locked_corner_unchanged(tmp_path):
    assert written(tmp_path, "ss_cold", LIMITS, "ss_cold") == [
        "* corner ss_cold",
        f".include {PDK}/asap7/models/ngspice/7nm_SS.pm",
        ".temp -10",
        ".param vdd=0.665",
        ".param res_scale=1.15",
        ".param cap_scale=1.1",
        ".param wire_scale=1.0",
    ]


def test_locked_corner_doubled_wire(tmp_path):
    lines = written(tmp_path, "ff_cold_wire2x", LIMITS, "ff_cold", "--wire-scale", "2")
    assert lines[0] == "* corner ff_cold"
    assert lines[-1] == ".param wire_scale=2.0"


# crossings

FF_HOT_LOW_VDD_HIGH_RC = [
    "* corner ff_hot_low_vdd_high_rc",
    f".include {PDK}/asap7/models/ngspice/7nm_FF.pm",
    ".temp 105",
    ".param vdd=0.665",
    ".param res_scale=1.15",
    ".param cap_scale=1.1",
    ".param wire_scale=1.0",
]


def test_crossing_from_file(tmp_path):
    lines = written(tmp_path, "ff_hot_low_vdd_high_rc", LIMITS, "ff_hot_low_vdd_high_rc", "--crossed", CROSSED)
    assert lines == FF_HOT_LOW_VDD_HIGH_RC


def test_crossing_on_command_line_matches_file(tmp_path):
    lines = written(tmp_path, "ff_hot_low_vdd_high_rc", LIMITS, "ff_cold",
                    "--at", "temp=105,vdd=0.665,res_scale=1.15,cap_scale=1.1")
    assert lines == FF_HOT_LOW_VDD_HIGH_RC


def test_crossing_keeps_what_it_does_not_change(tmp_path):
    lines = written(tmp_path, "ss_cold_low_rc", LIMITS, "ss_cold_low_rc", "--crossed", CROSSED)
    assert lines == [
        "* corner ss_cold_low_rc",
        f".include {PDK}/asap7/models/ngspice/7nm_SS.pm",
        ".temp -10",
        ".param vdd=0.665",
        ".param res_scale=0.85",
        ".param cap_scale=0.9",
        ".param wire_scale=1.0",
    ]


def test_every_crossing_in_file_writes(tmp_path):
    for name in ("ss_cold_low_rc", "ff_hot_low_vdd", "ff_hot_low_vdd_high_rc", "ss_hot_low_rc"):
        assert written(tmp_path, name, LIMITS, name, "--crossed", CROSSED)[0] == f"* corner {name}"


def test_process_changed(tmp_path):
    lines = written(tmp_path, "ss_at_ff", LIMITS, "ff_cold", "--process", "ss")
    assert lines[1] == f".include {PDK}/asap7/models/ngspice/7nm_SS.pm"
    assert lines[2:4] == [".temp -10", ".param vdd=0.735"]


# refusals

def test_unknown_corner_fails(tmp_path):
    assert "no corner nokit" in fails(tmp_path, LIMITS, "nokit")
    assert "no corner nokit" in fails(tmp_path, LIMITS, "nokit", "--at", "temp=105")


def test_unknown_crossing_fails(tmp_path):
    assert "no crossing nokit_hot" in fails(tmp_path, LIMITS, "nokit_hot", "--crossed", CROSSED)


def test_unknown_key_fails(tmp_path):
    assert "no setting tmp" in fails(tmp_path, LIMITS, "ff_cold", "--at", "tmp=105")
    assert "no setting process" in fails(tmp_path, LIMITS, "ff_cold", "--at", "process=1")


@pytest.mark.parametrize("text", ["temp=hot", "temp=", "temp 105", "vdd=0.665,", "temp=105,temp=25", "vdd=nan",
                                  "vdd=0,665"])
def test_garbled_value_fails(tmp_path, text):
    fails(tmp_path, LIMITS, "ff_cold", "--at", text)


def test_unknown_process_fails(tmp_path):
    assert "no process nokit" in fails(tmp_path, LIMITS, "ff_cold", "--process", "nokit")


def test_no_pdk_fails(tmp_path):
    result = corner_header(LIMITS, "tt", tmp_path / "tt.spice", pdk=None)
    assert result.returncode != 0
    assert not (tmp_path / "tt.spice").exists()


@pytest.mark.parametrize("entry, message", [
    ('from = "nokit_cold"\nat = {temp = 105}', "not a locked corner"),
    ('from = "ff_cold"\nat = {tmp = 105}', "no setting tmp"),
    ('from = "ff_cold"\nat = {temp = "hot"}', "not a number"),
    ('from = "ff_cold"\nat = {vdd = true}', "not a number"),
    ('from = "ff_cold"\nat = {temp = 105}\nlimit = 3', "unknown keys limit"),
])
def test_garbled_crossing_file_fails(tmp_path, entry, message):
    crossed = tmp_path / "crossed.toml"
    crossed.write_text(f'[[crossing]]\nname = "bad"\n{entry}\n')
    assert message in fails(tmp_path, LIMITS, "bad", "--crossed", crossed)


def test_unparsable_crossing_file_fails(tmp_path):
    crossed = tmp_path / "crossed.toml"
    crossed.write_text('[[crossing]]\nname = "bad"\nfrom = \n')
    fails(tmp_path, LIMITS, "bad", "--crossed", crossed)
