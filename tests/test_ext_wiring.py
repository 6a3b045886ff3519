# =============================================================================
# test_ext_wiring.py    ext_sw wiring and zap paths against its script
# =============================================================================
import functools
import os
from pathlib import Path

import pytest

from test_zap_wiring import gds_counts as cell_gds_counts
from ugaro import extwiring, wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/ext_sw.tcl"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"


def kit_models():
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing: the check needs the kit")
    return MODELS


@functools.cache
def sides():
    return extwiring.side_ohms(SCRIPT, kit_models())


@functools.cache
def loads():
    return extwiring.zap_loads(SCRIPT)


def variant(tmp_path, old, new):
    text = SCRIPT.read_text()
    assert old in text, old
    script = tmp_path / "ext_sw.tcl"
    script.write_text(text.replace(old, new))
    return script


# -----------------------------------------------------------------------------
# The level above
# -----------------------------------------------------------------------------
def test_level_above_holds_the_solved_wiring():
    held = wiring.spice_numbers(ROOT / "spice/wiring_ext_sw.spice")
    solved = extwiring.level_above(sides())
    print({net: round(ohms, 4) for net, ohms in solved.items()})
    for net in ("px", "p2", "vss"):
        assert held[f"rext_{net}"] == pytest.approx(solved[net], rel=0.01), net


def test_shunt_sees_its_own_wiring():
    # S_sh's current passes rext_px and rext_vss, which together must be
    # its own two sides
    solved = extwiring.level_above(sides())
    assert solved["px"] + solved["vss"] == pytest.approx(sides()["shunt_px"] + sides()["vss"])


@pytest.mark.parametrize("name, pairs, width", [("Sx", "pairs", "wf"), ("Ssh", "sh_pairs", "sh_wf")])
def test_schematic_matches_the_script(name, pairs, width):
    g = extwiring.geometry(SCRIPT)
    switch = wiring.schematic_devices(ROOT / "xschem/ext_sw.sch")[name]
    assert int(switch["nf"]) == 2
    assert int(switch["mult"]) == g[pairs]
    assert float(switch["W"]) == pytest.approx(2 * g[width])
    assert float(switch["L"]) == 0.15


def test_every_finger_draws_its_share():
    g = extwiring.geometry(SCRIPT)
    licons = len(wiring.cut_centres("licon", 0.10, g["wf"] - 0.10))
    shunt_licons = len(wiring.cut_centres("licon", 0.10, g["sh_wf"] - 0.10))
    for name, feed, network in extwiring.networks(SCRIPT, 0.3):
        assert sum(network.sinks.values()) == pytest.approx(0.3), name
    p2 = extwiring.p2_network(SCRIPT, 0.3)
    px = extwiring.px_network(SCRIPT, 0.3)
    assert len(p2.sinks) == g["pairs"] * licons
    assert len(px.sinks) == g["fingers"] * licons
    assert len(extwiring.shunt_px_network(SCRIPT, 0.3).sinks) == g["sh_pairs"] * shunt_licons
    assert len(extwiring.shunt_vss_network(SCRIPT, 0.3).sinks) == g["sh_fingers"] * shunt_licons


def test_wiring_follows_the_script(tmp_path):
    taller = variant(tmp_path, "set p2_band 1.35", "set p2_band 1.6")
    assert extwiring.p2_network(taller).series_ohms("p2") < extwiring.p2_network(SCRIPT).series_ohms("p2")
    wider = variant(tmp_path, "set sh_pairs 9", "set sh_pairs 10")
    assert extwiring.shunt_px_network(wider).series_ohms("px") < extwiring.shunt_px_network(SCRIPT).series_ohms("px")


# -----------------------------------------------------------------------------
# Zap current, 0.3 A over 150 ns either way through S_x and through S_sh
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("path", ["px", "p2", "shunt_px", "vss"])
def test_path_holds_its_zap(path):
    found = loads()[path]
    for what, kind, amps, ratio in found[:5]:
        print(f"{path} {what:<22} {kind:<7} {1e3 * amps:7.2f} mA  {ratio:.3f}")
    over = [f"{what} ({kind}) at {ratio:.2f}" for what, kind, _, ratio in found if ratio > 1.0]
    assert not over, "; ".join(over)


def test_narrow_px_bus_fails(tmp_path):
    narrow = variant(tmp_path, "set px_bus  4.0", "set px_bus  0.6")
    found = extwiring.zap_loads(narrow, names=("px",))["px"]
    worst = max(ratio for what, kind, _, ratio in found if what.startswith("px bus"))
    assert worst > 1.0


def test_short_vss_bar_fails(tmp_path):
    short = variant(tmp_path, "set vss_bar 9.60", "set vss_bar 3.20")
    found = extwiring.zap_loads(short, names=("vss",))["vss"]
    worst = max(ratio for what, kind, _, ratio in found if what == "vss bar via4")
    assert worst > 1.0


# -----------------------------------------------------------------------------
# Cuts counted against the GDS
# -----------------------------------------------------------------------------
def gds_counts(window):
    """{layer: shapes} of the licon, mcon and via1 layers of ext_sw inside window (um)."""
    return cell_gds_counts("ext_sw", window)


def test_model_cuts_are_the_drawn_ones():
    g = extwiring.geometry(SCRIPT)
    wf, (q1, q2) = g["wf"], g["band_p2"]
    licons = len(wiring.cut_centres("licon", 0.10, wf - 0.10))
    stripe = g["stripe_x"][1]
    assert gds_counts((stripe - 0.12, -0.1, stripe + 0.12, wf + 0.1)) == {
        "licon": licons, "mcon": len(wiring.cut_centres("mcon", 0.0, wf)),
        "via1": len(wiring.cut_centres("via1", q1 + 0.06, q2 - 0.06))}
    column = g["column_x"][1]
    assert gds_counts((column - 0.45, 0.0, column + 0.45, wf)) == {
        "licon": 3 * licons, "mcon": len(wiring.cut_centres("mcon", 0.10, q1 - 0.10)),
        "via1": len(wiring.cut_centres("via1", 0.12, g["rise"]))}


def test_shunt_cuts_are_the_drawn_ones():
    g = extwiring.geometry(SCRIPT)
    wf, y0, (b1, b2), half = g["sh_wf"], g["sh_y0"], g["band_sh"], g["sh_m1"] / 2.0
    licons = len(wiring.cut_centres("licon", 0.10, wf - 0.10))
    across = len(wiring.cut_centres("via1", -half, half))
    stripe = g["sh_stripe_x"][1]
    assert gds_counts((stripe - half, y0 - 0.1, stripe + half, y0 + wf + 0.1)) == {
        "licon": licons, "mcon": len(wiring.cut_centres("mcon", 0.0, wf)),
        "via1": across * len(wiring.cut_centres("via1", b1 + 0.06, b2 - 0.06))}
    column = g["sh_column_x"][1]
    assert gds_counts((column - 0.45, y0, column + 0.45, y0 + wf)) == {
        "licon": 3 * licons, "mcon": len(wiring.cut_centres("mcon", 0.10, wf - 0.10)),
        "via1": across * len(wiring.cut_centres("via1", b2 + 0.20, y0 + wf - 0.12))}
