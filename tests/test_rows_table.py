import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("rows_table", ROOT / "scripts" / "rows_table.py")
rows_table = importlib.util.module_from_spec(_spec)
sys.modules["rows_table"] = rows_table
_spec.loader.exec_module(rows_table)

LIMITS = {
    "spec": [
        {"name": "eye_height", "figure": "lane.eye_height_mv", "min": 40, "unit": "mV",
         "corners": ["ss_hot", "ss_cold"]},
        {"name": "dfe_settle", "figure": "dfe_settle.settle_ps", "max": 80, "unit": "ps"},
        {"name": "eye_width", "figure": "model.eye_width_ui", "min": 0.35, "unit": "UI"},
        {"name": "dfe_settle_wire2x", "figure": "dfe_settle.settle_ps", "max": 80, "unit": "ps",
         "stretch": True, "at": {"wire_scale": 2}},
    ]
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def row_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


def test_values_land_in_their_corner_columns(tmp_path):
    values = rows_table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                          "eye_height,ss_hot,146.03,mV,schematic\n"
                                          "eye_height,ss_cold,217.55,mV,schematic\n"
                                          "dfe_settle,tt,26.55,ps,schematic\n"
                                          "dfe_settle,ff_cold,22.01,ps,schematic\n"))
    text = rows_table.table(LIMITS, values)
    # tt, ss_hot, ss_cold, ff_cold
    assert row_of(text, "eye_height").split("|")[4:8] == ["  ", " 146 ", " 217.6 ", "  "]
    assert row_of(text, "dfe_settle").split("|")[4:8] == [" 26.55 ", " not measured ", " not measured ", " 22.01 "]


def test_wire_rows_and_sources(tmp_path):
    values = rows_table.read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                          "dfe_settle_wire2x,ss_hot wire_scale=2,36.68,ps,schematic\n"
                                          "eye_width,tt,0.653,UI,schematic\n"))
    text = rows_table.table(LIMITS, values)
    wire = row_of(text, "dfe_settle_wire2x (wire_scale = 2)")
    assert wire.split("|")[5] == " 36.68 " and "≤ 80 ps (stretch)" in wire
    assert row_of(text, "eye_width").rstrip().endswith("| model |")
    assert row_of(text, "dfe_settle").rstrip().endswith("| schematic |")


def test_limit_text():
    assert rows_table.limit_text({"name": "a", "min": 0.35, "unit": "UI"}) == "≥ 0.35 UI"
    assert rows_table.limit_text({"name": "b", "max": 0}) == "≤ 0"
    with pytest.raises(ValueError):
        rows_table.limit_text({"name": "c"})


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        rows_table.read_values(write(tmp_path, "row,where,value\ndfe_settle,tt,fast\n"))


def test_unknown_corner_and_row_fail(tmp_path):
    with pytest.raises(ValueError, match="unknown corner"):
        rows_table.read_values(write(tmp_path, "row,where,value\ndfe_settle,nokit_corner,1\n"))
    values = rows_table.read_values(write(tmp_path, "row,where,value\nsettle_typo,tt,1\n"))
    with pytest.raises(ValueError, match="no locked row"):
        rows_table.table(LIMITS, values)
    with pytest.raises(ValueError, match="no locked row"):
        rows_table.table(LIMITS, values, OWN)


OWN = {"spec": [{"name": "margin_headroom", "figure": "lane.margin_headroom_pct", "min": 15, "unit": "%"}]}


def test_project_rows_follow_the_locked_ones(tmp_path):
    values = rows_table.read_values(write(tmp_path, "row,where,value\n"
                                          "margin_headroom,ss_cold,29.13\n"
                                          "dfe_settle,tt,26.55\n"))
    text = rows_table.table(LIMITS, values, OWN)
    assert text.index("| dfe_settle ") < text.index("## Rows of the project's own") < text.index("| margin_headroom ")
    assert row_of(text, "margin_headroom").split("|")[4:8] == [" not measured ", " not measured ", " 29.13 ",
                                                               " not measured "]
    with pytest.raises(ValueError, match="no locked row"):
        rows_table.table(LIMITS, values)
    with pytest.raises(ValueError, match="both locked"):
        rows_table.table(LIMITS, values, {"spec": [dict(LIMITS["spec"][1])]})


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows_table.read_values(tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="header"):
        rows_table.read_values(write(tmp_path, "name,value\n"))
    with pytest.raises(ValueError, match="no values"):
        rows_table.read_values(write(tmp_path, "row,where,value\n"))
    with pytest.raises(ValueError, match="unknown figure|no source"):
        rows_table.source_of("nokit.figure")


def test_training_flags_come_from_the_rtl_on_the_model():
    assert rows_table.source_of("lane.cal_fail") == "RTL trained on the model"
    assert rows_table.source_of("model.scan_fail") == "RTL trained on the model"
    assert rows_table.source_of("lane.bit_errors") == "schematic"
