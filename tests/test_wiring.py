# =============================================================================
# test_wiring.py    Drawn wiring resistance against the layout scripts
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

from ugaro import model, wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/lna_pair.tcl"
SWITCH = ROOT / "layout/dicke_sw.tcl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech"
MODELS = KIT / "combined/continuous/models_fet.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spice_params(name="lna.spice"):
    return wiring.spice_params(ROOT / "spice" / name)


def number(params, name):
    return float(params[name])


# -----------------------------------------------------------------------------
# Network solve
# -----------------------------------------------------------------------------
def test_series_chain_adds():
    network = wiring.Network()
    network.resistor("feed", "a", 1.0)
    network.resistor("a", "b", 2.0)
    network.sink("b", 1e-3)
    assert network.series_ohms("feed") == pytest.approx(3.0)


def test_two_taps_weight_by_power():
    # 1 ohm to a, 1 ohm on to b, 1 mA drawn at each: P = 4 + 1 units, I = 2
    network = wiring.Network()
    network.resistor("feed", "a", 1.0)
    network.resistor("a", "b", 1.0)
    network.sink("a", 1e-3)
    network.sink("b", 1e-3)
    assert network.series_ohms("feed") == pytest.approx(5.0 / 4.0)


def test_uniform_strip_fed_at_end_and_middle():
    # many equal taps along a strip tend to R/3 from one end and R/12 from the middle
    taps = 400
    for feed, expected in ((0.0, 1.0 / 3.0), (0.5, 1.0 / 12.0)):
        network = wiring.Network()
        points = [(feed, "feed")] + [((k + 0.5) / taps, f"t{k}") for k in range(taps)]
        network.line("metal1", 0.125, points)   # 1 ohm per um of length
        for k in range(taps):
            network.sink(f"t{k}", 1.0 / taps)
        assert network.series_ohms("feed") == pytest.approx(expected, rel=0.01)


def test_open_node_fails():
    network = wiring.Network()
    network.resistor("feed", "a", 1.0)
    network.sink("b", 1e-3)
    with pytest.raises(ValueError):
        network.series_ohms("feed")


def test_cut_arrays():
    # via3: 0.2 um cuts at 0.2 um, 0.06 um border
    assert wiring.cuts("via3", 1.44, 2.94) == 3 * 7
    assert wiring.cuts("licon", 0.17, 4.88) == 14
    assert wiring.cuts("via1", 0.26, 0.86) == 2
    assert wiring.cuts("via2", 0.27, 1.0) == 0
    with pytest.raises(ValueError):
        wiring.via_ohms("via2", 0.27, 1.0)


def test_missing_script_variable_fails(tmp_path):
    script = tmp_path / "pair.tcl"
    script.write_text("set wf 5.0\nset busy(s1) [bus_below 0]\n")
    with pytest.raises(ValueError):
        wiring.pair_wiring(script)


# -----------------------------------------------------------------------------
# The drawn pair
# -----------------------------------------------------------------------------
def test_fingers_match_the_layout_script():
    params, drawn = spice_params(), wiring.script_variables(SCRIPT)
    assert number(params, "finger_w") == drawn["wf"]
    assert number(params, "finger_l") == drawn["lf"]
    assert number(params, "fingers") == drawn["nf_side"]


def test_level_above_holds_the_solved_wiring():
    params, solved = spice_params(), wiring.pair_wiring(SCRIPT)
    for net, name in (("s1", "pair_s1"), ("s2", "pair_s2"), ("d1", "pair_d1"), ("d2", "pair_d2"),
                      ("g1", "gate_strap1"), ("g2", "gate_strap2")):
        assert number(params, name) == pytest.approx(solved[net], rel=0.01), net


def test_gate_resistance_per_side():
    params = spice_params()
    poly = number(params, "poly_sq") * number(params, "finger_w") / (12 * number(params, "finger_l") * number(params, "fingers"))
    contacts = number(params, "poly_contact") / (number(params, "end_contacts") * number(params, "fingers"))
    assert poly == pytest.approx(0.2231, abs=1e-3)
    assert contacts == pytest.approx(0.1267, abs=1e-3)
    for side in ("1", "2"):
        assert poly + contacts + number(params, "gate_strap" + side) == pytest.approx(0.68, abs=0.03)


def test_wiring_under_half_an_ohm():
    for net, ohms in wiring.pair_wiring(SCRIPT).items():
        assert ohms < 0.4, net


# -----------------------------------------------------------------------------
# The R_ref legs' feed and return
# -----------------------------------------------------------------------------
def test_reference_wiring_in_the_level_above():
    p2, vss = wiring.rref_wiring(ROOT / "layout/ref_trim.tcl")
    assert number(spice_params("wiring.spice"), "rref_wire") == pytest.approx(p2 + vss, abs=0.005)
    # one percent of the 50 ohm termination at most
    assert p2 + vss < 0.5


def test_reference_wiring_is_the_zap_network():
    # the figure is the zap network's, less the heads that the model holds
    for end, ohms in zip(("p2", "vss"), wiring.rref_wiring(REFERENCE)):
        network = wiring.rref_network(REFERENCE, end, 1.0)
        heads = wiring.VIA["mcon"][0] / wiring.HEAD["mcons"] + wiring.VIA["licon"][0] / wiring.HEAD["slots"]
        legs = len(wiring.leg_positions(REFERENCE))
        assert network.series_ohms(end) == pytest.approx(ohms + heads / legs, rel=1e-9)


def test_series_figure_stops_at_its_ends():
    network = wiring.Network()
    network.resistor("feed", "a", 1.0)
    network.resistor("a", "b", 2.0)
    network.sink("b", 0.5)
    assert network.series_ohms("feed") == pytest.approx(3.0)
    assert network.series_ohms("feed", ends={"b": "a"}) == pytest.approx(1.0)
    network.resistor("feed", "b", 5.0)
    with pytest.raises(ValueError):
        network.series_ohms("feed", ends={"b": "a"})


def test_reference_wiring_follows_the_bar(tmp_path):
    script = (ROOT / "layout/ref_trim.tcl").read_text()
    thin = tmp_path / "ref_trim.tcl"
    thin.write_text(script.replace("set rbar_h 1.5", "set rbar_h 0.75"))
    wide, narrow = sum(wiring.rref_wiring(ROOT / "layout/ref_trim.tcl")), sum(wiring.rref_wiring(thin))
    assert narrow > wide


def test_reference_wiring_needs_its_legs(tmp_path):
    script = tmp_path / "ref_trim.tcl"
    script.write_text("set rbar_h 1.5\nset rfeed_w 4.0\n")
    with pytest.raises(ValueError):
        wiring.rref_wiring(script)


# -----------------------------------------------------------------------------
# The trim units and R_ref, drawn as the schematic has them
# -----------------------------------------------------------------------------
REFERENCE = ROOT / "layout/ref_trim.tcl"


def reference_devices():
    return wiring.schematic_devices(ROOT / "xschem/ref_trim.sch")


def test_reference_sizes_match_the_layout_script():
    drawn, devices = wiring.script_variables(REFERENCE), reference_devices()
    script = REFERENCE.read_text()
    for bit in range(4):
        assert float(devices[f"C{bit}"]["W"]) == float(devices[f"C{bit}"]["L"]) == drawn["unit"]
        assert int(devices[f"C{bit}"]["MF"]) == int(devices[f"RK{bit}"]["mult"]) == 2**bit
        assert int(devices[f"S{bit}"]["mult"]) == 2**bit
        # bits 0 and 1 are drawn as one-unit pieces only, bits 2 and 3 as shared ones
        length = drawn["rk_l1"] if bit < 2 else drawn["rk_l"]
        assert float(devices[f"RK{bit}"]["L"]) == length
        assert f"sky130_fd_pr__res_high_po_{devices[f'RK{bit}']['W'].replace('.', 'p')}" in script
        # fingers of 5 um per unit
        assert float(devices[f"S{bit}"]["W"]) == 5.0 * drawn["finger"]
        assert int(devices[f"S{bit}"]["nf"]) == drawn["finger"]
    assert float(devices["Cbase"]["W"]) == float(devices["Cbase"]["L"]) == drawn["cbase"]
    for leg in range(1, 5):
        assert float(devices[f"Rref{leg}"]["L"]) == drawn["rref_l"]
        assert "sky130_fd_pr__res_high_po_5p73" in script and devices[f"Rref{leg}"]["W"] == "5.73"


def test_reference_resistance_from_the_kit():
    devices = reference_devices()
    legs = [model.res_leg(PDK_ROOT, "sky130_fd_pr__res_high_po_5p73", float(devices[f"Rref{leg}"]["L"]))[0]
            for leg in range(1, 5)]
    assert 1.0 / sum(1.0 / ohms for ohms in legs) == pytest.approx(89.1, abs=0.3)
    for bit, ohms in ((0, 647.5), (3, 670.3)):
        cell = f"sky130_fd_pr__res_high_po_{devices[f'RK{bit}']['W'].replace('.', 'p')}"
        assert model.res_leg(PDK_ROOT, cell, float(devices[f"RK{bit}"]["L"]))[0] == pytest.approx(ohms, abs=1.0)


def test_unit_wire_against_its_resistor():
    # the longest wire carrying all four units of the largest piece adds under
    # 4 percent to a unit's resistor, and so moves theta by as much and the
    # unit's conductance, at its peak, by under 0.1 percent
    devices = reference_devices()
    cell = f"sky130_fd_pr__res_high_po_{devices['RK3']['W'].replace('.', 'p')}"
    resistor = model.res_leg(PDK_ROOT, cell, float(devices["RK3"]["L"]))[0]
    assert 4 * wiring.unit_wire_ohms(REFERENCE) < 0.04 * resistor


def test_unit_wire_follows_the_script(tmp_path):
    script = tmp_path / "ref_trim.tcl"
    script.write_text(REFERENCE.read_text().replace("set unit   8.3 ", "set unit   10.3 "))
    assert wiring.unit_wire_ohms(script) > wiring.unit_wire_ohms(REFERENCE)


def test_bench_switch_is_a_unit():
    devices = reference_devices()
    bench = (ROOT / "benches/refload.sp").read_text()
    found = re.search(r"(?m)^xsw .* sky130_fd_pr__nfet_01v8 l=([0-9.]+) w=([0-9.]+) nf=1 mult=(\d+) ", bench)
    assert found, "benches/refload.sp holds no unit switch"
    assert float(found.group(1)) == float(devices["S0"]["L"])
    assert float(found.group(2)) * int(found.group(3)) == float(devices["S0"]["W"])


# -----------------------------------------------------------------------------
# The switch path: drawn wiring less the model's own S/D resistance
# -----------------------------------------------------------------------------
def kit_file(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: the check needs the kit")
    return path


def test_switch_wiring_in_the_level_above():
    g = wiring.switch_geometry(SWITCH)
    solved = wiring.switch_wiring(SWITCH)
    access = wiring.switch_access_ohms(SWITCH)
    model = wiring.nfet_diffusion_ohms(kit_file(MODELS), g["wf"], 1) / (2 * g["units"])
    held = number(spice_params("wiring.spice"), "rswitch")
    print(f"solved {solved}, access {access:.4f}, model {model:.4f} ohm")
    assert model == pytest.approx(0.1468, abs=5e-4)
    for drain, source in (("p1", "vss_ant"), ("p2", "vss_ref")):
        assert held == pytest.approx(solved[drain] + solved[source] + access - model, rel=0.02), drain


def test_switch_wiring_follows_the_script(tmp_path):
    script = tmp_path / "dicke_sw.tcl"
    script.write_text(SWITCH.read_text().replace("set WV 1.6;", "set WV 1.0;"))
    assert wiring.switch_wiring(script)["vss_ant"] > wiring.switch_wiring(SWITCH)["vss_ant"]


def test_diffusion_sheet_is_the_kits():
    text = kit_file(KIT / "magic/sky130A.tech").read_text()
    found = re.search(r"(?m)^\s*resist \(\*ndiff,nsd\)/active\s+(\d+)", text)
    assert found and float(found.group(1)) / 1000 == wiring.DIFFUSION_SHEET


def test_model_carries_the_diffusion_without_nrd(tmp_path):
    # one switch finger as the extracted netlist gives it, and with nrd = nrs = 0
    deck = tmp_path / "finger.sp"
    deck.write_text(f"""* nfet_01v8 finger, on, with and without its S/D resistance
.lib {kit_file(KIT / "combined/sky130.lib.spice")} tt
vg g 0 1.8
va da 0 0.01
xa da g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
vb db 0 0.01
xb db g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 nrd=0 nrs=0
.control
set num_threads=1
op
let ron_given = -0.01 / i(va)
let ron_bare = -0.01 / i(vb)
print ron_given ron_bare
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = [float(value) for value in re.findall(r"(?m)^ron_(?:given|bare) = ([-+0-9.e]+)", done.stdout)]
    assert done.returncode == 0 and len(found) == 2, done.stdout + done.stderr
    assert found[0] - found[1] == pytest.approx(wiring.nfet_diffusion_ohms(MODELS, 5.0, 1), rel=0.01)


# -----------------------------------------------------------------------------
# Cross terms of the extracted pair
# -----------------------------------------------------------------------------
def coupling(netlist):
    found = {}
    for a, b, farads in re.findall(r"(?m)^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)", netlist.read_text()):
        found[frozenset((a, b))] = found.get(frozenset((a, b)), 0.0) + float(farads)
    return found


def test_gate_to_other_source_terms_match():
    netlist = ROOT / "build/extracted/lna_pair.spice"
    if not netlist.exists():
        pytest.fail("build/extracted/lna_pair.spice is missing: run make extract")
    found = coupling(netlist)
    g1_s2 = found[frozenset(("g1", "s2"))] * 1e15
    g2_s1 = found[frozenset(("g2", "s1"))] * 1e15
    print(f"g1-s2 = {g1_s2:.2f} fF, g2-s1 = {g2_s1:.2f} fF")
    assert g1_s2 == pytest.approx(g2_s1, rel=0.05)


def test_spice_params_keep_numbers_and_refuse_an_empty_file(tmp_path):
    deck = tmp_path / "wiring.spice"
    deck.write_text(".param ra = 0.35\n.param rb = {ra*2}\n* .param rc = 1\n")
    assert wiring.spice_params(deck) == {"ra": "0.35", "rb": "{ra*2}"}
    assert wiring.spice_numbers(deck) == {"ra": 0.35}
    deck.write_text("* no parameters\n")
    with pytest.raises(ValueError):
        wiring.spice_params(deck)
