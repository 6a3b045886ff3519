# =============================================================================
# test_gate_resistance.py    Pair gate resistance against the drawn geometry
# =============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def spice_params():
    text = (ROOT / "spice/lna.spice").read_text()
    return {name: value for name, value in re.findall(r"(?m)^\.param (\w+)\s*=\s*(\S+)$", text)}


def layout_variables():
    text = (ROOT / "layout/lna_pair.tcl").read_text()
    return {name: value for name, value in re.findall(r"(?m)^set (\w+)\s+([0-9.]+)", text)}


def test_fingers_match_the_layout_script():
    params, drawn = spice_params(), layout_variables()
    assert float(params["finger_w"]) == float(drawn["wf"])
    assert float(params["finger_l"]) == float(drawn["lf"])
    assert int(params["fingers"]) == int(drawn["nf_side"])


def test_gate_resistance_near_one_ohm():
    params = {name: float(value) for name, value in spice_params().items()
              if re.fullmatch(r"[-+0-9.eE]+", value)}
    poly = params["poly_sq"] * params["finger_w"] / (12 * params["finger_l"] * params["fingers"])
    contacts = params["poly_contact"] / (params["end_contacts"] * params["fingers"])
    assert poly == pytest.approx(0.2231, abs=1e-3)
    assert contacts == pytest.approx(0.1267, abs=1e-3)
    assert poly + contacts + params["gate_strap"] == pytest.approx(1.0, abs=0.05)
