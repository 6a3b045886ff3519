# =============================================================================
# test_ext_wiring.py    ext_sw wiring and zap paths against its script
# =============================================================================
import os
from pathlib import Path

import pytest

from ugaro import extwiring, wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/ext_sw.tcl"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"


def kit_models():
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing: the check needs the kit")
    return MODELS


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
    solved = extwiring.ext_wiring(SCRIPT, kit_models())
    print({net: round(ohms, 4) for net, ohms in solved.items()})
    for net in ("px", "p2"):
        assert held[f"rext_{net}"] == pytest.approx(solved[net], rel=0.01), net


def test_schematic_matches_the_script():
    g = extwiring.geometry(SCRIPT)
    switch = wiring.schematic_devices(ROOT / "xschem/ext_sw.sch")["Sx"]
    assert int(switch["nf"]) == 2
    assert int(switch["mult"]) == g["pairs"]
    assert float(switch["W"]) == pytest.approx(2 * g["wf"])
    assert float(switch["L"]) == 0.15


def test_every_finger_draws_its_share():
    g = extwiring.geometry(SCRIPT)
    licons = len(wiring.cut_centres("licon", 0.10, g["wf"] - 0.10))
    p2 = extwiring.p2_network(SCRIPT, 0.3)
    px = extwiring.px_network(SCRIPT, 0.3)
    assert sum(p2.sinks.values()) == pytest.approx(0.3)
    assert sum(px.sinks.values()) == pytest.approx(0.3)
    assert len(p2.sinks) == g["pairs"] * licons
    assert len(px.sinks) == g["fingers"] * licons


def test_wiring_follows_the_script(tmp_path):
    taller = variant(tmp_path, "set p2_band 1.35", "set p2_band 1.6")
    assert extwiring.p2_network(taller).series_ohms("p2") < extwiring.p2_network(SCRIPT).series_ohms("p2")


# -----------------------------------------------------------------------------
# Zap current, 0.3 A over 150 ns either way through S_x
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("net", ["px", "p2"])
def test_path_holds_its_zap(net):
    loads = extwiring.zap_loads(SCRIPT)[net]
    for what, kind, amps, ratio in loads[:5]:
        print(f"{net} {what:<18} {kind:<7} {1e3 * amps:7.2f} mA  {ratio:.3f}")
    over = [f"{what} ({kind}) at {ratio:.2f}" for what, kind, _, ratio in loads if ratio > 1.0]
    assert not over, "; ".join(over)


def test_narrow_px_bus_fails(tmp_path):
    narrow = variant(tmp_path, "set px_bus  4.0", "set px_bus  0.6")
    worst = max(ratio for what, kind, _, ratio in extwiring.zap_loads(narrow)["px"] if what.startswith("px bus"))
    assert worst > 1.0


# -----------------------------------------------------------------------------
# Cuts counted against the GDS
# -----------------------------------------------------------------------------
def gds_counts(window):
    """{layer: shapes} of the licon, mcon and via1 layers inside window (um)."""
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout Python module is needed to read the GDS")
    path = ROOT / "build/layout/ext_sw.gds"
    if not path.is_file():
        pytest.fail("build/layout/ext_sw.gds is missing: run make build/layout/ext_sw.gds")
    layout = db.Layout()
    layout.read(str(path))
    box = db.Region(db.Box(*(round(1000 * value) for value in window)))
    found = {}
    for name, (layer, datatype) in (("licon", (66, 44)), ("mcon", (67, 44)), ("via1", (68, 44))):
        shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype)))
        found[name] = (shapes & box).count()
    return found


def test_model_cuts_are_the_drawn_ones():
    g = extwiring.geometry(SCRIPT)
    wf, (q1, q2) = g["wf"], g["band_p2"]
    licons = len(wiring.cut_centres("licon", 0.10, wf - 0.10))
    stripe = g["pair_x"][1] + 0.625
    assert gds_counts((stripe - 0.12, -0.1, stripe + 0.12, wf + 0.1)) == {
        "licon": licons, "mcon": len(wiring.cut_centres("mcon", 0.0, wf)),
        "via1": len(wiring.cut_centres("via1", q1 + 0.06, q2 - 0.06))}
    column = g["column_x"][1]
    assert gds_counts((column - 0.45, 0.0, column + 0.45, wf)) == {
        "licon": 3 * licons, "mcon": len(wiring.cut_centres("mcon", 0.10, q1 - 0.10)),
        "via1": len(wiring.cut_centres("via1", 0.12, g["rise"]))}
