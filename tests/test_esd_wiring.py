# =============================================================================
# test_esd_wiring.py    ESD cells' zap paths against the drawn geometry
# =============================================================================
import functools
import re
import tomllib
from pathlib import Path

import pytest

from ugaro import wiring

ROOT = Path(__file__).resolve().parent.parent
ESD_UNIT = 1.1101

# Each cell's wiring file and the names in it. Every path is checked at the
# whole 1 A zap, except esd_pad's D_dn, which takes at most what the macro's
# ESD bench sends it beside the Dicke switch and the primary.
CELLS = {
    "esd_pad": {"unit": "esd_unit", "up": "units_up", "down": "units_down",
                "series": ("resd_up", "resd_down", "resd_clamp"),
                "zap": {"up": 1.0, "down": 0.45, "clamp": 1.0}},
    "esd_ext": {"unit": "ext_esd_unit", "up": "ext_units_up", "down": "ext_units_down",
                "series": ("rext_up", "rext_down", "rext_clamp"),
                "zap": {"up": 1.0, "down": 1.0, "clamp": 1.0}},
}


def script(cell):
    return ROOT / f"layout/{cell}.tcl"


def layout(cell):
    return wiring.esd_sizes(script(cell))


def wiring_figures(cell):
    return wiring.spice_params(ROOT / f"spice/wiring_{cell}.spice")


def name(cell, figure):
    return wiring.ESD_PREFIX[cell] + figure


@functools.lru_cache(maxsize=None)
def built(cell):
    d = layout(cell)
    return d, wiring.esd_networks(d)


def drawn(cell):
    d, paths = built(cell)
    return {name(cell, figure): ohms for figure, ohms in wiring.esd_figures(d, paths).items()}


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_units_match_the_layout_script(cell):
    params, d, names = wiring_figures(cell), layout(cell), CELLS[cell]
    assert float(params[names["unit"]]) == ESD_UNIT
    assert int(params[names["up"]]) == int(d["NUP"])
    assert int(params[names["down"]]) == int(d["NDN"])


@pytest.mark.parametrize("cell", CELLS)
def test_units_match_the_extraction(cell):
    netlist = ROOT / f"build/extracted/{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"build/extracted/{cell}.spice is missing: run make extract")
    text, d = netlist.read_text(), layout(cell)
    up = re.findall(r"(?m)^X\S+ pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 perim=(\S+) area=(\S+)", text)
    down = re.findall(r"(?m)^X\S+ vss pad_down sky130_fd_pr__diode_pw2nd_05v5 perim=(\S+) area=(\S+)", text)
    assert len(up) == int(d["NUP"]) and len(down) == int(d["NDN"])
    assert all(float(area) == pytest.approx(d["UP_W"] * d["UP_H"]) for _, area in up)
    assert all(float(area) == pytest.approx(d["DN_W"] * d["DN_H"]) for _, area in down)


def test_short_row_keeps_its_ring_whole():
    d = dict(layout("esd_pad"), NUP=2 * layout("esd_pad")["UP_COLS"] + 1)
    plan = wiring.esd_floorplan(d)
    up = plan["up"]
    assert up.nrow == 3 and up.units[-1] == (0, 2)
    # the lone unit shares only the stripe below it
    assert [shared for _, _, shared in wiring.esd_ring_sides(up, 0, 2)] == [True, False, False, False]
    assert [shared for _, _, shared in wiring.esd_ring_sides(up, 1, 1)] == [True, False, True, False]
    network = wiring.esd_ring_network(d, up, wiring.esd_feed_y(plan), [("via1", "m2"), ("via2", "m3")],
                                      ("metal3", "metal4"))
    assert sum(network.sinks.values()) == pytest.approx(1.0)


def test_one_column_gives_every_unit_both_sides():
    up, down = (wiring.esd_floorplan(layout("esd_ext"))[block] for block in ("up", "down"))
    assert down.ncol == 1
    for c, r in down.units:
        assert [shared for _, _, shared in wiring.esd_ring_sides(down, c, r)][2:] == [False, False]
    # D_dn's return bus stays clear of D_up's bus, which runs the cell's height on met2
    assert down.bus[1] + 0.14 <= up.bus[0]


def test_diodes_rise_beside_a_taller_clamp():
    # esd_ext's clamp with esd_pad's four D_dn units, as the planted fault draws it
    d = dict(layout("esd_ext"), NDN=4)
    plan = wiring.esd_floorplan(d)
    y1, y2 = plan["ybus_d"]
    assert plan["down"].y0 > d["GR_W"] + d["GR_GAP"]
    assert plan["up"].y0 <= y1 and y2 <= plan["up"].top


@pytest.mark.parametrize("cell", CELLS)
def test_units_match_the_schematic(cell):
    text = (ROOT / f"xschem/{cell}.sch").read_text()
    d = layout(cell)
    pattern = r"name={}\[(\d+):0\]\s+model=(\S+)\s+area=(\S+)\s+perim=\"?([0-9.]+) rs_int=0\"?"
    up = re.search(pattern.format("D_up"), text)
    down = re.search(pattern.format("D_dn"), text)
    # rs_int=0 is what the kit's _esd models pass to their plain diode
    assert up and down, "D_up and D_dn must be plain diodes with rs_int=0"
    assert int(up.group(1)) + 1 == d["NUP"] and up.group(2) == "diode_pd2nw_05v5"
    assert float(up.group(3)) == pytest.approx(d["UP_W"] * d["UP_H"])
    assert float(up.group(4)) == pytest.approx(2 * (d["UP_W"] + d["UP_H"]))
    assert int(down.group(1)) + 1 == d["NDN"] and down.group(2) == "diode_pw2nd_05v5"
    assert float(down.group(3)) == pytest.approx(d["DN_W"] * d["DN_H"])
    assert float(down.group(4)) == pytest.approx(2 * (d["DN_W"] + d["DN_H"]))


@pytest.mark.parametrize("cell", CELLS)
def test_units_hold_the_esd_area(cell):
    # the kit's _esd units are area 10 (up) and 4 (down), drawn at 1.54 times
    d = layout(cell)
    assert d["UP_W"] * d["UP_H"] == pytest.approx(1.54 * 10)
    assert d["DN_W"] * d["DN_H"] == pytest.approx(1.54 * 4)


@pytest.mark.parametrize("cell", CELLS)
def test_drain_bus_lies_beside_the_cathode_bus(cell):
    plan = wiring.esd_floorplan(built(cell)[0])
    y1, y2 = plan["ybus_d"]
    assert plan["up"].y0 <= y1 and y2 <= plan["up"].top


# -----------------------------------------------------------------------------
# Wiring files
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, figure", [(cell, figure) for cell in CELLS for figure in wiring.ESD_FIGURES])
def test_wiring_matches_the_geometry(cell, figure):
    value = float(wiring_figures(cell)[name(cell, figure)])
    assert value == pytest.approx(drawn(cell)[name(cell, figure)], rel=0.02, abs=2e-4)


def series(cell):
    """The pieces that each series resistor of the level above holds."""
    names = CELLS[cell]
    up, down, clamp = names["series"]
    return {
        up: {f"{names['unit']}/{names['up']}"} | {name(cell, f) for f in ("pad_up", "licon_up", "vdd_diode", "strap")},
        down: {f"{names['unit']}/{names['down']}"} | {name(cell, f) for f in ("pad_down", "licon_down")},
        clamp: {name(cell, f) for f in ("vdd_clamp", "vss_clamp")},
    }


@pytest.mark.parametrize("cell", CELLS)
def test_every_drawn_piece_is_in_series(cell):
    text = (ROOT / f"spice/wiring_{cell}.spice").read_text()
    pieces = series(cell)
    for resistor, parts in pieces.items():
        found = re.search(rf"(?m)^\.param {resistor}\s*=\s*\{{(.+)\}}\s*$", text)
        assert found, f"no .param {resistor}"
        assert set(re.sub(r"\s", "", found.group(1)).split("+")) == parts, resistor
    units = {part for parts in pieces.values() for part in parts if "/" in part}
    figures = {name(cell, figure) for figure in wiring.ESD_FIGURES}
    assert figures == set().union(*pieces.values()) - units | {name(cell, "vss_return")}


def test_ext_names_stay_clear_of_esd_pad():
    # the macro includes both wiring files
    assert not set(wiring_figures("esd_pad")) & set(wiring_figures("esd_ext"))


@pytest.mark.parametrize("deck, lines", [
    ("spice/ugaro.spice", ["xesd esd_up esd_down vdd_esd esd_source esd_vss esd_pad",
                           "resd_up pad_esd esd_up {resd_up}", "resd_down pad_esd esd_down {resd_down}",
                           "resd_source esd_source vss {resd_clamp}", "resd_return esd_vss esd_ring {r_vss_return}"]),
    ("benches/padcap.sp", ["rup pad up {resd_up}", "rdown pad down {resd_down}", "rsrc source 0 {resd_clamp}",
                           "rret ground 0 {r_vss_return}", "xdut up down vdd source ground esd_pad"]),
    ("benches/leakage.sp", ["rup pad up {resd_up}", "rdown pad down {resd_down}", "rsrc source 0 {resd_clamp}",
                            "rret ground 0 {r_vss_return}", "xesd up down vdd source ground esd_pad"]),
    ("benches/esdext.sp", ["rup px up {rext_up}", "rdown px down {rext_down}", "rsrc source 0 {rext_clamp}",
                           "rret ground 0 {rext_vss_return}", "xzap up down vdd source ground esd_ext",
                           "rcup pxc upc {rext_up}", "rcdown pxc downc {rext_down}", "rcsrc sourcec 0 {rext_clamp}",
                           "rcret groundc 0 {rext_vss_return}", "xcap upc downc supply sourcec groundc esd_ext"]),
])
def test_decks_put_the_resistors_in_series(deck, lines):
    text = (ROOT / deck).read_text()
    for line in lines:
        assert re.search(r"(?m)^" + r"\s+".join(map(re.escape, line.split())) + r"\s*$", text), line


# -----------------------------------------------------------------------------
# Zap current in every metal and cut
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, path", [(cell, path) for cell in CELLS for path in ("up", "down", "clamp")])
def test_zap_path_holds_its_current(cell, path):
    d, paths = built(cell)
    amps_in = CELLS[cell]["zap"][path]
    over = []
    for what, kind, size, amps in wiring.esd_loads(d, path, paths):
        ratio = amps * amps_in / wiring.zap_limit(kind, size)
        if ratio > 1.0:
            over.append(f"{what} ({kind}): {ratio:.2f} of its limit")
    assert not over, "; ".join(sorted(set(over)))


def test_checked_currents_cover_the_bench_split():
    split = tomllib.loads((ROOT / "tests/cases/esd_split.toml").read_text())["split"]
    zap = CELLS["esd_pad"]["zap"]
    assert split["i_dup_a"] <= zap["up"]
    assert split["i_clamp_a"] <= zap["clamp"]
    assert split["i_ddn_a"] <= zap["down"]


@pytest.mark.parametrize("cell", CELLS)
def test_wiring_file_is_what_the_generator_prints(cell):
    # python -m ugaro.wiring CELL prints the figures to four places
    params = wiring_figures(cell)
    for figure, ohms in wiring.esd_wiring(script(cell)).items():
        assert params[figure] == f"{ohms:.4f}", figure
