"""ctle_input_wander.sp carries the lane's own transmitters and the columns the baseline measures read."""

import pathlib
import re

from benches import lane
from model.prbs import prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "ctle_input_wander.sp"
# the deck runs 224 UI, the lane bench's run when it was made; the lane now runs the first 208
WANDER_UI = 224


def element(text, name):
    """One element line of the deck with its continuation lines joined."""
    match = re.search(rf"^{name} .*?(?=^(?!\+))", text, re.M | re.S)
    assert match, f"no {name} in the deck"
    return " ".join(line.lstrip("+ ").strip() for line in match.group(0).splitlines())


def expected(name, bits, start, high, low):
    points = lane.nrz_pwl(bits, start, high, low, lane.TX_CM, lane.TX_EDGE_2080, WANDER_UI)
    body = lane.wrap(lane.pwl_line(name, f"tx_{name[4:]}", "0", points))
    return " ".join(line.lstrip("+ ").strip() for line in body.splitlines())


def test_transmitters_are_the_lane_s():
    text = DECK.read_text()
    t0 = lane.IDLE_UI * lane.UI
    high, low = lane.TX_CM + lane.TX_SWING, lane.TX_CM - lane.TX_SWING
    victim = prbs(7, WANDER_UI - lane.IDLE_UI)
    aggressor = prbs(9, WANDER_UI - lane.IDLE_UI + 1)
    assert element(text, "vtx_vp") == expected("vtx_vp", victim, t0, high, low)
    assert element(text, "vtx_vn") == expected("vtx_vn", victim, t0, low, high)
    assert element(text, "vtx_ap") == expected("vtx_ap", aggressor, t0, high, low)
    assert element(text, "vtx_an") == expected("vtx_an", aggressor, t0, low, high)


def test_transmitters_differ_from_another_pattern():
    text = DECK.read_text()
    t0 = lane.IDLE_UI * lane.UI
    high, low = lane.TX_CM + lane.TX_SWING, lane.TX_CM - lane.TX_SWING
    inverted = [1 - bit for bit in prbs(7, WANDER_UI - lane.IDLE_UI)]
    assert element(text, "vtx_vp") != expected("vtx_vp", inverted, t0, high, low)


def test_writes_the_baseline_columns():
    text = DECK.read_text()
    assert "@TRANSMITTERS@" not in text
    written = re.findall(r"^\s*wrdata\s+\S+\s+(.*)$", text, re.M)
    assert written, "the deck writes no table"
    for columns in written:
        assert {"ck_i", "ck_ib", "cin"} <= set(columns.split())
