# =============================================================================
# test_inj_wiring.py    Injector well path against the drawn geometry
# =============================================================================
import re
from pathlib import Path

import pytest

from conftest import magic_extract_figures
from ugaro import wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/noise_inj.tcl"
MACRO = ROOT / "spice/ugaro.spice"
ZAP = 10e-3


def held_ohms():
    found = re.search(r"(?m)^rw_inj_well\s+inj_well\s+vdd\s+([0-9.]+)\s*$", MACRO.read_text())
    assert found, "spice/ugaro.spice has no rw_inj_well line"
    return float(found.group(1))


def test_well_path_matches_the_layout_script():
    parts = wiring.injector_well(SCRIPT)
    assert parts["total"] == pytest.approx(parts["drain"] + parts["well"] + parts["ring"])
    assert held_ohms() == pytest.approx(parts["total"], rel=0.02), f"the script's geometry gives {parts['total']:.1f} ohm"


def test_kit_figures():
    resist, contacts = magic_extract_figures()
    assert wiring.NWELL_SHEET == resist["nwell"]
    assert wiring.PDIFF_LICON == contacts["pdc,psc"]
    assert wiring.NDIFF_LICON == contacts["ndc,nsc"]


def test_zap_path_carries_10_mA():
    # every cut group and strip from Rs's head to the drain, and the ring
    g = wiring.injector_geometry(SCRIPT)
    yds1, yds2 = g["yds"]
    share = ZAP / len(g["drains"])
    assert wiring.zap_limit("via1", wiring.cuts("via1", g["wexit"] - 0.04, 1.1)) >= ZAP
    assert wiring.zap_limit("metal2", g["wexit"] * wiring.THICKNESS["metal2"]) >= ZAP
    assert wiring.zap_limit("via1", wiring.cuts("via1", 0.26, yds2 - yds1 - 0.12)) >= share
    assert wiring.zap_limit("mcon", wiring.cuts("mcon", 0.17, g["wst"] - 0.12)) >= share
    assert wiring.zap_limit("licon", wiring.cuts("licon", 0.17, g["wst"] - 0.12)) >= share
    licons = sum(count for count, _ in wiring.ring_contacts(g))
    mcons = sum(count for _, count in wiring.ring_contacts(g))
    assert wiring.zap_limit("licon", licons) >= ZAP and wiring.zap_limit("mcon", mcons) >= ZAP
    assert wiring.zap_limit("metal1", g["wnw"] * wiring.THICKNESS["metal1"]) >= ZAP / 2
