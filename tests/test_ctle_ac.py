import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "ctle_ac.sp"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.M)
COUPLING_HZ = 3e6
HIGH_PASS_HZ = 1e9
BUFFER_HZ = 20e9

# A linear stand-in for the CTLE whose gains are known: the wideband path weighs
# (8 - mix) / 8 + pole / 4 and the high-pass path mix / 8 * (1 + pole / 2), so the
# largest boost (pole 0, mix 7) is not the code of the largest gain at 6.25 GHz.
STAND_IN = f"""
.subckt ctle padp padn ctlep ctlen vcm_in vcm_sum vbn cal_en pole0 pole1 mix0 mix1 mix2 vdd vss
bpad pad vss v = v(padp) - v(padn)
ccouple pad cin {1 / (2 * numpy.pi * 1e3 * COUPLING_HZ):.9e}
rcouple cin vss 1k
ecinp cinp vss cin vss 0.5
ecinn cinn vss cin vss -0.5
ecopy copy vss cin vss 1
chigh copy hp {1 / (2 * numpy.pi * 1e3 * HIGH_PASS_HZ):.9e}
rhigh hp vss 1k
ehpp hpp vss hp vss 0.5
ehpn hpn vss hp vss -0.5
rbuffer copy bf 1k
cbuffer bf vss {1 / (2 * numpy.pi * 1e3 * BUFFER_HZ):.9e}
ebfp bfp vss bf vss 0.5
ebfn bfn vss bf vss -0.5
bout out vss v = (((8 - (v(mix0) + 2 * v(mix1) + 4 * v(mix2)) / v(vdd)) / 8
+ + (v(pole0) + 2 * v(pole1)) / v(vdd) / 4) * v(bf)
+ + (v(mix0) + 2 * v(mix1) + 4 * v(mix2)) / v(vdd) / 8 * (1 + (v(pole0) + 2 * v(pole1)) / v(vdd) / 2) * v(hp))
bctlep ctlep vss v = 0.55 + v(out) / 2
bctlen ctlen vss v = 0.55 - v(out) / 2
.ends ctle
"""


def expected_gains(pole, mix, frequency):
    s = 1j * numpy.asarray(frequency, dtype=float)
    coupling = (s / COUPLING_HZ) / (1 + s / COUPLING_HZ)
    high = (s / HIGH_PASS_HZ) / (1 + s / HIGH_PASS_HZ)
    buffer = 1 / (1 + s / BUFFER_HZ)
    wide = (8 - mix) / 8 + pole / 4
    boosted = mix / 8 * (1 + pole / 2)
    return 20 * numpy.log10(numpy.abs(coupling * (wide * buffer + boosted * high)))


def run_deck(tmp_path, body, stand_in=STAND_IN):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    leaves = [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in ("rx_term", "bias_gen", "dfe_summer")]
    for leaf in leaves:
        if not leaf.exists():
            pytest.fail(f"{leaf} is missing (make netlists)")
    lines = body.splitlines()
    text = "\n".join([lines[0], f".include {ROOT}/build/corners/tt.spice"]
                     + [f".include {leaf}" for leaf in leaves] + [stand_in] + lines[1:]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    body = DECK.read_text()
    assert body.count(".include $ROOT/netlist/ctle.sp") == 1
    result, found = run_deck(tmp_path_factory.mktemp("ctle_ac"), body.replace(".include $ROOT/netlist/ctle.sp", ""))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return found


def test_every_code_has_its_known_gains(figures):
    for pole in range(4):
        for mix in range(8):
            low, high = expected_gains(pole, mix, [1e8, 6.25e9])
            tag = f"p{pole}_m{mix}"
            assert figures[f"dc_gain_db_{tag}"] == pytest.approx(low, abs=0.02)
            assert figures[f"nyquist_gain_db_{tag}"] == pytest.approx(high, abs=0.05)
            assert figures[f"boost_db_{tag}"] == pytest.approx(high - low, abs=0.05)


def test_the_row_is_the_largest_boost_not_the_largest_gain(figures):
    boosts = {(pole, mix): numpy.subtract(*expected_gains(pole, mix, [6.25e9, 1e8]))
              for pole in range(4) for mix in range(8)}
    nyquist = {code: expected_gains(*code, [6.25e9])[0] for code in boosts}
    best = max(boosts, key=boosts.get)
    assert best != max(nyquist, key=nyquist.get)
    assert (figures["best_pole"], figures["best_mix"]) == best
    assert figures["boost_db"] == pytest.approx(boosts[best], abs=0.05)
    assert figures["best_dc_gain_db"] == pytest.approx(expected_gains(*best, [1e8])[0], abs=0.02)
    assert figures["best_nyquist_gain_db"] == pytest.approx(nyquist[best], abs=0.05)


def test_path_figures_of_the_stand_in(figures):
    assert figures["coupling_corner_mhz"] == pytest.approx(COUPLING_HZ / 1e6, rel=0.03)
    assert figures["buffer_bw_ghz"] == pytest.approx(BUFFER_HZ / 1e9, rel=0.03)
    for pole in range(4):
        assert figures[f"hp_pole_ghz_p{pole}"] == pytest.approx(HIGH_PASS_HZ / 1e9, rel=0.03)


def test_a_missing_ctle_gives_no_figure(tmp_path):
    body = DECK.read_text().replace(".include $ROOT/netlist/ctle.sp", "")
    result, found = run_deck(tmp_path, body, stand_in="")
    assert "boost_db" not in found
    assert re.search(r"error", result.stdout + result.stderr, re.I)
