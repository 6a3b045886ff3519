# =============================================================================
# test_zap_wiring.py    Zap current in the switch and R_ref wiring
# =============================================================================
import tomllib
from pathlib import Path

import pytest

from ugaro import wiring

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/esd_split.toml"
SWITCH = ROOT / "layout/dicke_sw.tcl"
REFERENCE = ROOT / "layout/ref_trim.tcl"
KEYS = ("i_switch_a", "i_mref_a", "i_rref_a")


@pytest.fixture(scope="module")
def split():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE.relative_to(ROOT)} is missing: write it from the ESD bench with python3 -m ugaro.esdsplit")
    table = tomllib.loads(TABLE.read_text()).get("split", {})
    missing = [key for key in KEYS if key not in table]
    assert not missing, f"{TABLE.name} holds no {', '.join(missing)}"
    currents = {key: float(table[key]) for key in KEYS}
    assert all(amps > 0 for amps in currents.values()), currents
    return currents


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
def worst(networks, feed):
    """{(piece, kind): (ratio to its limit, amps)}, the largest over the networks."""
    found = {}
    for network in networks:
        for what, kind, size, amps in network.loads(feed):
            ratio = amps / wiring.zap_limit(kind, size)
            if ratio > found.get((what, kind), (-1.0,))[0]:
                found[what, kind] = (ratio, amps)
    return found


def report(name, found):
    metal = max((value for (_, kind), value in found.items() if kind in wiring.THICKNESS), default=(0.0, 0.0))
    cut = max((value for (_, kind), value in found.items() if kind in wiring.ZAP_CUT), default=(0.0, 0.0))
    print(f"{name}: metal at {metal[0]:.3f} of its limit, cuts at {cut[0]:.3f}")
    for (what, kind), (ratio, amps) in sorted(found.items(), key=lambda item: -item[1][0]):
        print(f"    {what:<20} {kind:<7} {1e3 * amps:8.2f} mA  {ratio:.3f}")
    return [f"{what} ({kind}) at {ratio:.2f} of its limit" for (what, kind), (ratio, _) in found.items() if ratio > 1.0]


def switch_networks(script, end, currents):
    """M_ant's drains on p1, M_ref's on p2; on vss either switch alone and both at once,
    the corners of every split between them in a negative zap."""
    finger = 1.0 / (2 * wiring.switch_geometry(script)["units"])
    ant, ref = currents["i_switch_a"] * finger, currents["i_mref_a"] * finger
    cases = {"p1": [{"A": ant}], "p2": [{"B": ref}], "vss": [{"A": ant}, {"B": ref}, {"A": ant, "B": ref}]}[end]
    return [wiring.switch_network(script, end, case) for case in cases]


# -----------------------------------------------------------------------------
# The drawn paths
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("end", ["p1", "p2", "vss"])
def test_switch_path_holds_its_zap(split, end):
    failed = report(f"dicke_sw {end}", worst(switch_networks(SWITCH, end, split), end))
    assert not failed, "; ".join(failed)


@pytest.mark.parametrize("end", ["p2", "vss"])
def test_reference_legs_hold_their_zap(split, end):
    network = wiring.rref_network(REFERENCE, end, split["i_rref_a"])
    failed = report(f"R_ref {end}", worst([network], end))
    assert not failed, "; ".join(failed)


def test_every_finger_draws_its_share(split):
    g = wiring.switch_geometry(SWITCH)
    for end, key in (("p1", "i_switch_a"), ("p2", "i_mref_a")):
        network = switch_networks(SWITCH, end, split)[0]
        assert len(network.sinks) == g["units"], end
        assert sum(network.sinks.values()) == pytest.approx(split[key])
    both = switch_networks(SWITCH, "vss", split)[2]
    assert sum(both.sinks.values()) == pytest.approx(split["i_switch_a"] + split["i_mref_a"])


def test_narrow_vss_lines_fail(tmp_path):
    # 0.4 um vss lines under a 1.2 A negative zap
    script = tmp_path / "dicke_sw.tcl"
    script.write_text(SWITCH.read_text().replace("set WV 1.6;", "set WV 0.4;"))
    found = worst(switch_networks(script, "vss", {"i_switch_a": 0.85, "i_mref_a": 0.35}), "vss")
    assert found["vss line", "metal3"][0] > 1.0


def test_missing_end_fails():
    with pytest.raises(ValueError):
        wiring.switch_network(SWITCH, "p3", {"A": 1e-3})
    with pytest.raises(ValueError):
        wiring.rref_network(REFERENCE, "p1", 0.1)


# -----------------------------------------------------------------------------
# Cuts counted against the GDS
# -----------------------------------------------------------------------------
def gds_counts(cell, window):
    """{layer: shapes} of the licon, mcon and via1 layers inside window (um)."""
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout Python module is needed to read the GDS")
    path = ROOT / f"build/layout/{cell}.gds"
    if not path.is_file():
        pytest.fail(f"build/layout/{cell}.gds is missing: run make gds")
    layout = db.Layout()
    layout.read(str(path))
    box = db.Region(db.Box(*(round(1000 * value) for value in window)))
    found = {}
    for name, (layer, datatype) in (("licon", (66, 44)), ("mcon", (67, 44)), ("via1", (68, 44))):
        shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype)))
        found[name] = (shapes & box).count()
    return found


def test_switch_columns_match_the_gds():
    g = wiring.switch_geometry(SWITCH)
    wf, pitch = g["wf"], g["pitch"]
    # row 0: unit 0 is an A, so column 1 is M_ant's drain and column 2 a source
    for k, via in ((1, (3.60, 4.86)), (2, (1.85, 3.15))):
        x = k * pitch + 0.145
        drawn = gds_counts("dicke_sw", (x - 0.1, 0.0, x + 0.1, wf))
        assert drawn["licon"] == len(wiring.cut_centres("licon", 0.10, wf - 0.10))
        assert drawn["mcon"] == len(wiring.cut_centres("mcon", 0.10, wf - 0.10))
        assert drawn["via1"] == len(wiring.cut_centres("via1", *via))


def test_reference_heads_match_the_gds():
    variables = wiring.script_variables(REFERENCE)
    x = wiring.leg_positions(REFERENCE)[0]
    # yR of the script, the legs' centre row
    pitch = round(max(max(variables["cbase"], variables["unit"]) + 7.2, 13.4) * 200.0) / 200.0
    edge = round((2.5 * pitch + variables["unit"] / 2.0 + 0.8) * 200.0) / 200.0
    y = edge + 1.0 + 3.765
    drawn = gds_counts("ref_trim", (x - 2.9, y - 3.3, x + 2.9, y - 1.0))
    assert drawn["licon"] == wiring.HEAD["slots"]
    assert drawn["mcon"] == wiring.HEAD["mcons"]
    assert drawn["via1"] == wiring.cuts("via1", 5.1, 1.3)
