# =============================================================================
# test_esd_wiring.py    ESD cell zap paths against the drawn geometry
# =============================================================================
import functools
import re
import tomllib
from pathlib import Path

import pytest

from ugaro import wiring
from ugaro.wiring import SHEET, THICKNESS, PathNetwork, cut_centres, cuts, spice_params

ROOT = Path(__file__).resolve().parent.parent

# ohm per licon in the kit's Magic technology (sky130A.tech): n+ and p+
LICON = {"n": wiring.NDIFF_LICON, "p": wiring.PDIFF_LICON}
ESD_UNIT = 1.1101
FINGER_PITCH = 0.48

# Current each path is checked for, in A: the whole 1 A zap through D_up and
# the clamp, and through D_dn the most that the macro's ESD bench sends it.
ZAP_A = {"up": 1.0, "down": 0.45, "clamp": 1.0}


def layout():
    """The script's sizes: numbers, and lists of numbers as tuples."""
    text = (ROOT / "layout/esd_pad.tcl").read_text()
    sizes = {name: float(value) for name, value in re.findall(r"(?m)^set (\w+)\s+([0-9.]+)\s", text)}
    for name, values in re.findall(r"(?m)^set (\w+)\s+\{([0-9. ]+)\}", text):
        sizes[name] = tuple(float(value) for value in values.split())
    return sizes


def wiring_figures():
    return spice_params(ROOT / "spice/wiring_esd_pad.spice")


# -----------------------------------------------------------------------------
# Floorplan, as layout/esd_pad.tcl places it
# -----------------------------------------------------------------------------
class Block:
    """One diode block: junctions of the pad's diffusion in a tap ring mesh."""

    def __init__(self, d, pad, x0, y0, ncol, count, w, h, tw, regions, bus):
        self.pad, self.ring = pad, "p" if pad == "n" else "n"
        nrow = -(-count // ncol)
        self.x0, self.y0, self.ncol, self.nrow = x0, y0, ncol, nrow
        self.w, self.h, self.tw, self.regions = w, h, tw, regions
        self.gap, self.sw = d["DIFF_GAP"], d["SIDE_W"]
        self.f = d["RING_IN"] + 0.08
        self.px = w + 2 * self.gap + self.sw
        self.py = h + 2 * self.gap + tw
        self.top = y0 + nrow * self.py + tw
        self.bus = bus                        # x1, x2 of the bus the stripes run into
        # the rows fill from the west, so a short last row is bare at its east end
        self.units = [(c, r) for r in range(nrow) for c in range(ncol)][:count]

    def junction(self, c, r):
        x1 = self.x0 + self.sw + self.gap + c * self.px
        y1 = self.y0 + self.tw + self.gap + r * self.py
        return x1, y1, x1 + self.w, y1 + self.h

    def centre(self, c, r):
        x1, y1, x2, y2 = self.junction(c, r)
        return (x1 + x2) / 2, (y1 + y2) / 2

    def stripe_y(self, j):
        return self.y0 + j * self.py + self.tw / 2

    def side_x(self, i):
        return self.x0 + i * self.px + self.sw / 2


def floorplan(d):
    gap, sw = d["DIFF_GAP"], d["SIDE_W"]
    xd = d["GR_W"] + d["GR_GAP"] + 1.3
    yd = d["GR_W"] + d["GR_GAP"]
    xr = xd + 2 * sw + d["DN_W"] + 2 * gap + d["BUS_GAP"]
    down = Block(d, "n", xd, yd, 1, int(d["NDN"]), d["DN_W"], d["DN_H"], d["DN_TAP_W"], d["DN_STACK"],
                 (xr, xr + d["RBUS_W"]))
    cols = int(d["UP_COLS"])
    xu = xd + (cols + 1) * sw + cols * (d["UP_W"] + 2 * gap) + d["BUS_GAP"]
    up = Block(d, "p", xd, down.top + 0.7, cols, int(d["NUP"]), d["UP_W"], d["UP_H"], d["TAP_W"],
               d["UP_STACK"], (xu, xu + d["UBUS_W"]))
    px2 = xu + d["UBUS_W"] + 1.3
    gx2 = px2 + d["GR_GAP"] + d["GR_W"]
    devw = (d["CL_NF"] - 1) * FINGER_PITCH + 0.77
    rowpitch = d["CL_WF"] + 3.02
    ty2 = d["CL_BUS_H"] + 3.0 + d["CL_ROWS"] * rowpitch + 0.25
    cx0 = gx2 + d["CL_GAP"]
    return {"up": up, "down": down, "px2": px2, "bx1": cx0 + 0.1, "devw": devw,
            "ybus_d": (ty2 + 1.0, ty2 + 1.0 + d["CL_BUS_H"])}


# -----------------------------------------------------------------------------
# Networks of the drawn paths, 1 A shared equally by the units
# -----------------------------------------------------------------------------
def licon(network, a, b, kind, count, what):
    network.lumped(a, b, LICON[kind] / count, [("licon", count, 1.0)], what)


def pad_network(d, block):
    """Bond-pad edge (feed "pad") along the met5 comb, down each unit's via
    stack and through its licons to the junction."""
    network = PathNetwork()
    regions = block.regions
    sizes = {via: regions[2 * k:2 * k + 2] for k, via in enumerate(("mcon", "via1", "via2", "via3", "via4"))}
    finger_h = sizes["via4"][1] + 0.42
    first, last = block.centre(0, 0)[1], block.centre(0, block.nrow - 1)[1]
    spine_h = last - first + finger_h
    for r in range(block.nrow):
        row = f"r{r}"
        network.strip("pad", f"{row}@spine", "metal5", d["SPINE"], spine_h / block.nrow, "spine")
        columns = [c for c, unit_row in block.units if unit_row == r]
        points = [(d["SPINE"], f"{row}@spine")]
        points += [(block.centre(c, r)[0], f"{row}c{c}m5") for c in columns]
        network.line("metal5", finger_h, points, "finger")
        for c in columns:
            node = f"{row}c{c}"
            layers = ["m5", "m4", "m3", "m2", "m1", "li"]
            for via, upper, lower in zip(("via4", "via3", "via2", "via1", "mcon"), layers, layers[1:]):
                network.via(f"{node}{upper}", f"{node}{lower}", via, cuts(via, *sizes[via]), "stack")
            count = cuts("licon", block.w - 2 * d["JCT_IN"], block.h - 2 * d["JCT_IN"])
            licon(network, f"{node}li", f"{node}j", block.pad, count, "licon")
            network.sink(f"{node}j", 1.0 / len(block.units))
    return network


def ring_sides(block, c, r):
    """The four ring sides of a unit: (node on the met1, licon and mcon
    region as width by depth, whether a second unit shares the side)."""
    f = block.f
    stripe = (block.w, block.tw - 2 * f)
    side = (block.sw - 2 * f, block.h)
    units = set(block.units)
    return [
        (f"h{r}x{c}", stripe, (c, r - 1) in units),
        (f"h{r + 1}x{c}", stripe, (c, r + 1) in units),
        (f"v{c}y{r}", side, (c - 1, r) in units),
        (f"v{c + 1}y{r}", side, (c + 1, r) in units),
    ]


def ring_network(d, block, feed_y, lift, bus_layers):
    """Each unit's well through its share of the ring's licons and mcons, the
    met1 mesh, the lift at each stripe's end into the bus, and the bus to
    the feed at feed_y. The bus's own met1 (and met2 for D_up) is left out."""
    network = PathNetwork()
    f = block.f
    for c, r in block.units:
        unit = f"u{c}_{r}"
        network.sink(unit, 1.0 / len(block.units))
        for band, (width, depth), shared in ring_sides(block, c, r):
            share = 0.5 if shared else 1.0
            licon(network, unit, f"{band}@{unit}", block.ring, cuts("licon", width, depth) * share, "licon")
            network.via(f"{band}@{unit}", band, "mcon", cuts("mcon", width, depth) * share, "ring mcon")

    band_h = block.tw - 2 * f + 0.12
    band_v = block.sw - 2 * f + 0.12
    bus_x = sum(block.bus) / 2
    for j in range(block.nrow + 1):
        points = [(block.centre(c, 0)[0], f"h{j}x{c}") for c in range(block.ncol)]
        points += [(block.side_x(i), f"X{i}_{j}") for i in range(block.ncol + 1)]
        points.append((bus_x, f"h{j}bus"))
        network.line("metal1", band_h, points, "stripe")
    for i in range(block.ncol + 1):
        points = [(block.centre(0, r)[1], f"v{i}y{r}") for r in range(block.nrow)]
        points += [(block.stripe_y(j), f"X{i}_{j}") for j in range(block.nrow + 1)]
        network.line("metal1", band_v, points, "side")

    # lift: the bus's via arrays under each stripe's met1 band only
    x1, x2 = block.bus
    bus_w = x2 - x1
    for j in range(block.nrow + 1):
        yc = block.stripe_y(j)
        below = f"h{j}bus"
        for via, above in lift:
            _, border, size, _ = wiring.VIA[via]
            rows = [y for y in cut_centres(via, block.y0 + 0.2, block.top - 0.2)
                    if abs(y - yc) <= band_h / 2 - size / 2 - 0.06]
            count = cuts(via, bus_w - 0.4, size + 2 * border) * len(rows)
            network.via(below, f"b{j}{above}", via, count, "lift")
            below = f"b{j}{above}"
    top = lift[-1][1]
    points = [(block.stripe_y(j), f"b{j}{top}") for j in range(block.nrow + 1)]
    at = [name for y, name in points if abs(y - feed_y) < 1e-6]
    if at:
        network.tie("feed", at[0])
    else:
        points.append((feed_y, "feed"))
    for layer in bus_layers:
        network.line(layer, bus_w, points, "bus")
    return network


def bus_network(d, plan, net):
    """The clamp's drain bus with the strap that feeds its west end from
    D_up's bus (feed "feed" on met3 and met4), or the source bus to its port
    on met5 at the middle: each metal between the cut columns of its via3
    and via4 arrays, and each line drawing its share on met3 and met4."""
    network = PathNetwork()
    span = plan["devw"] - 0.2
    bx1, height = plan["bx1"], d["CL_BUS_H"]
    bx2 = bx1 + span
    lines = [bx1 + span / 2 + x for x in clamp_pieces(d, net)["xs"]]
    if net == "drain":
        x0, x5 = sum(plan["up"].bus) / 2, plan["px2"]
        xu = plan["up"].bus[0]
        extent = {"metal3": (xu, bx2), "metal4": (xu, bx2), "metal5": (x5, bx2)}
        arrays = {"via3": [(xu + 0.2, bx1 - 0.2), (bx1 + 0.2, bx2 - 0.2)],
                  "via4": [(x5 + 0.4, bx1 - 0.4), (bx1 + 0.4, bx2 - 0.4)]}
        feed = [(x0, "metal3"), (x0, "metal4")]
    else:
        extent = {layer: (bx1, bx2) for layer in ("metal3", "metal4", "metal5")}
        arrays = {"via3": [(bx1 + 0.2, bx2 - 0.2)], "via4": [(bx1 + 0.4, bx2 - 0.4)]}
        feed = [(bx1 + span / 2, "metal5")]
    columns = {via: [x for a, b in ranges for x in cut_centres(via, a, b)] for via, ranges in arrays.items()}
    xs = sorted({round(x, 4) for x in lines + [x for x, _ in feed] + [v for ends in extent.values() for v in ends]
                 + [bx1] + [x for found in columns.values() for x in found]})
    for layer, (a, b) in extent.items():
        points = [(x, f"{layer}@{x:.4f}") for x in xs if a - 1e-6 <= x <= b + 1e-6]
        for (x1, n1), (x2, n2) in zip(points, points[1:]):
            network.strip(n1, n2, layer, x2 - x1, height, "strap" if x2 <= bx1 + 1e-6 else "bus")
    for via, found in columns.items():
        lower, upper = ("metal3", "metal4") if via == "via3" else ("metal4", "metal5")
        inset = 0.2 if via == "via3" else 0.4
        _, border, size, _ = wiring.VIA[via]
        rows = cuts(via, size + 2 * border, height - 2 * inset)
        for x in found:
            node = f"{round(x, 4):.4f}"
            network.via(f"{lower}@{node}", f"{upper}@{node}", via, rows, "strap" if x < bx1 else "bus")
    for x, layer in feed:
        network.tie("feed", f"{layer}@{round(x, 4):.4f}")
    for x in lines:
        for layer in ("metal3", "metal4"):
            network.sink(f"{layer}@{round(x, 4):.4f}", 0.5 / len(lines))
    return network


def split(network, feed="feed"):
    """{piece: its share of the path's resistance, power over 1 A squared}."""
    voltage = network.voltages(feed)
    found = {}
    for (a, b, ohms), (what, _) in zip(network.resistors, network.pieces):
        found[what] = found.get(what, 0.0) + (voltage[a] - voltage[b]) ** 2 / ohms
    return found


def feed_y(plan):
    return sum(plan["ybus_d"]) / 2


def networks(d):
    plan = floorplan(d)
    up, down = plan["up"], plan["down"]
    return {
        "pad_up": (pad_network(d, up), "pad"),
        "cathode_up": (ring_network(d, up, feed_y(plan), [("via1", "m2"), ("via2", "m3")], ("metal3", "metal4")), "feed"),
        "drain_bus": (bus_network(d, plan, "drain"), "feed"),
        "source_bus": (bus_network(d, plan, "source"), "feed"),
        "pad_down": (pad_network(d, down), "pad"),
        "anode_down": (ring_network(d, down, (down.y0 + down.top) / 2, [("via1", "m2")], ("metal2", "metal3")), "feed"),
    }


# -----------------------------------------------------------------------------
# The clamp: stripes, landings, lines and buses, mean over the fingers
# -----------------------------------------------------------------------------
def bus_drops(taps, currents, port, g):
    """Voltage at each tap of a straight bus that carries the tap currents to the port."""
    drops = [0.0] * len(taps)
    for side in (1, -1):
        order = sorted((i for i in range(len(taps)) if (taps[i] - port) * side > 0 or (side < 0 and taps[i] == port)),
                       key=lambda i: abs(taps[i] - port))
        beyond = sum(currents[i] for i in order)
        at, drop = port, 0.0
        for i in order:
            drop += beyond * abs(taps[i] - at) / g
            drops[i] = drop
            beyond -= currents[i]
            at = taps[i]
    return drops


def conductance(widths):
    return sum(width / SHEET[layer] for layer, width in widths.items())


def clamp_pieces(d, net):
    """Per-stripe cut counts, the landing via2, the lines and the bus of the drain or source."""
    rows, fingers, width = int(d["CL_ROWS"]), int(d["CL_NF"]), d["CL_WF"]
    lines = int(d["CL_LINES"])
    own = [n for n in range(lines) if (n % 2 == 0) == (net == "drain")]
    span = (fingers - 1) * FINGER_PITCH + 0.77 - 0.2
    pitch = span / (lines + 1)
    return {
        "licon": cuts("licon", 0.17, width - 0.12), "mcon": cuts("mcon", 0.17, width - 0.12),
        "via1": cuts("via1", 0.26, d["CL_HS"] - 0.12), "via2": cuts("via2", d["CL_LW"] - 0.2, d["CL_HS"] - 0.2),
        "stripes": rows * fingers / 2, "landings": len(own) * rows, "own": own, "span": span,
        "xs": [-span / 2 + (n + 0.5) * pitch for n in own],
    }


def clamp(d, net):
    """Clamp drain (fed at the drain bus's west end, where the strap lands) or
    source (port at the middle of its bus), mean per finger."""
    rows, fingers, width = int(d["CL_ROWS"]), int(d["CL_NF"]), d["CL_WF"]
    p = clamp_pieces(d, net)
    stripe = LICON["n"] / p["licon"] + wiring.VIA["mcon"][0] / p["mcon"] + wiring.VIA["via1"][0] / p["via1"]
    if net == "drain":
        stripe /= p["stripes"]
    else:
        # the two outer source stripes of a row carry one finger each
        stripe *= (2 - 2 / fingers) / (rows * fingers)
    landing = wiring.VIA["via2"][0] / p["via2"] / p["landings"]
    rowpitch = width + 0.32 + 1.0 + 1.2 + 0.5
    if net == "drain":
        straps = [r * rowpitch + 0.18 + d["CL_HS"] / 2 for r in range(rows)]
        edge = rows * rowpitch - rowpitch / 2 + 0.25 + 1.0
    else:
        straps = [r * rowpitch - 0.18 - d["CL_HS"] / 2 for r in range(rows)]
        edge = -rowpitch / 2 - 0.25 - 1.0
    share = 1.0 / p["landings"]
    g_line = conductance({"metal3": d["CL_LW"], "metal4": d["CL_LW"]})
    line = sum(bus_drops(straps, [share] * rows, edge, g_line)) / rows
    g_bus = conductance({layer: d["CL_BUS_H"] for layer in ("metal3", "metal4", "metal5")})
    port = -p["span"] / 2 if net == "drain" else 0.0
    bus = sum(bus_drops(p["xs"], [1.0 / len(p["own"])] * len(p["own"]), port, g_bus)) / len(p["own"])
    return stripe + landing + line + bus


def clamp_loads(d, net):
    """(piece, kind, size, amps) at 1 A of the stripes, landings and lines."""
    p = clamp_pieces(d, net)
    stripe, line = 1.0 / p["stripes"], 1.0 / len(p["own"])
    return [
        ("stripe licon", "licon", p["licon"], stripe), ("stripe mcon", "mcon", p["mcon"], stripe),
        ("stripe via1", "via1", p["via1"], stripe), ("landing", "via2", p["via2"], 1.0 / p["landings"]),
        ("line", "metal3", d["CL_LW"] * (THICKNESS["metal3"] + THICKNESS["metal4"]), line),
    ]


# -----------------------------------------------------------------------------
# The figures of spice/wiring_esd_pad.spice
# -----------------------------------------------------------------------------
@functools.lru_cache(maxsize=1)
def built():
    d = layout()
    return d, networks(d)


def drawn():
    d, paths = built()
    parts = {name: split(network, feed) for name, (network, feed) in paths.items()}

    def total(name, *keys, skip=()):
        return sum(ohms for what, ohms in parts[name].items() if (not keys or what in keys) and what not in skip)

    return {
        "r_pad_up": total("pad_up", skip=("licon",)),
        "r_licon_up": total("pad_up", "licon") + total("cathode_up", "licon"),
        "r_vdd_diode": total("cathode_up", skip=("licon",)),
        "r_strap": total("drain_bus", "strap"),
        "r_pad_down": total("pad_down", skip=("licon",)),
        "r_licon_down": total("pad_down", "licon") + total("anode_down", "licon"),
        "r_vss_return": total("anode_down", skip=("licon",)),
        "r_vdd_clamp": clamp(d, "drain"),
        "r_vss_clamp": clamp(d, "source"),
    }


FIGURES = ("r_pad_up", "r_licon_up", "r_vdd_diode", "r_strap", "r_pad_down", "r_licon_down",
           "r_vss_return", "r_vdd_clamp", "r_vss_clamp")


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
def test_units_match_the_layout_script():
    params, d = wiring_figures(), layout()
    assert float(params["esd_unit"]) == ESD_UNIT
    assert int(params["units_up"]) == int(d["NUP"])
    assert int(params["units_down"]) == int(d["NDN"])


def test_units_match_the_extraction():
    netlist = ROOT / "build/extracted/esd_pad.spice"
    if not netlist.is_file():
        pytest.fail("build/extracted/esd_pad.spice is missing: run make extract")
    text, d = netlist.read_text(), layout()
    up = re.findall(r"(?m)^X\S+ pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 perim=(\S+) area=(\S+)", text)
    down = re.findall(r"(?m)^X\S+ vss pad_down sky130_fd_pr__diode_pw2nd_05v5 perim=(\S+) area=(\S+)", text)
    assert len(up) == int(d["NUP"]) and len(down) == int(d["NDN"])
    assert all(float(area) == pytest.approx(d["UP_W"] * d["UP_H"]) for _, area in up)
    assert all(float(area) == pytest.approx(d["DN_W"] * d["DN_H"]) for _, area in down)


def test_short_row_keeps_its_ring_whole():
    d = dict(layout(), NUP=2 * layout()["UP_COLS"] + 1)
    up = floorplan(d)["up"]
    assert up.nrow == 3 and up.units[-1] == (0, 2)
    # the lone unit shares only the stripe below it
    assert [shared for _, _, shared in ring_sides(up, 0, 2)] == [True, False, False, False]
    assert [shared for _, _, shared in ring_sides(up, 1, 1)] == [True, False, True, False]
    network = ring_network(d, up, feed_y(floorplan(d)), [("via1", "m2"), ("via2", "m3")], ("metal3", "metal4"))
    assert sum(network.sinks.values()) == pytest.approx(1.0)


def test_units_match_the_schematic():
    text = (ROOT / "xschem/esd_pad.sch").read_text()
    d = layout()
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


def test_units_hold_the_esd_area():
    # the kit's _esd units are area 10 (up) and 4 (down), drawn at 1.54 times
    d = layout()
    assert d["UP_W"] * d["UP_H"] == pytest.approx(1.54 * 10)
    assert d["DN_W"] * d["DN_H"] == pytest.approx(1.54 * 4)


def test_drain_bus_lies_beside_the_cathode_bus():
    plan = floorplan(built()[0])
    y1, y2 = plan["ybus_d"]
    assert plan["up"].y0 <= y1 and y2 <= plan["up"].top


@pytest.mark.parametrize("name", FIGURES)
def test_wiring_matches_the_geometry(name):
    value = float(wiring_figures()[name])
    assert value == pytest.approx(drawn()[name], rel=0.02, abs=2e-4)


# the pieces that each series resistor of the level above holds
SERIES = {
    "resd_up": {"esd_unit/units_up", "r_pad_up", "r_licon_up", "r_vdd_diode", "r_strap"},
    "resd_down": {"esd_unit/units_down", "r_pad_down", "r_licon_down"},
    "resd_clamp": {"r_vdd_clamp", "r_vss_clamp"},
}


def test_every_drawn_piece_is_in_series():
    text = (ROOT / "spice/wiring_esd_pad.spice").read_text()
    for name, pieces in SERIES.items():
        found = re.search(rf"(?m)^\.param {name}\s*=\s*\{{(.+)\}}\s*$", text)
        assert found, f"no .param {name}"
        assert set(re.sub(r"\s", "", found.group(1)).split("+")) == pieces, name
    assert set(FIGURES) == set().union(*SERIES.values()) - {"esd_unit/units_up", "esd_unit/units_down"} | {"r_vss_return"}


@pytest.mark.parametrize("deck, lines", [
    ("spice/ugaro.spice", ["xesd esd_up esd_down vdd_esd esd_source esd_vss esd_pad",
                           "resd_up pad_esd esd_up {resd_up}", "resd_down pad_esd esd_down {resd_down}",
                           "resd_source esd_source vss {resd_clamp}", "resd_return esd_vss esd_ring {r_vss_return}"]),
    ("benches/padcap.sp", ["rup pad up {resd_up}", "rdown pad down {resd_down}", "rsrc source 0 {resd_clamp}",
                           "rret ground 0 {r_vss_return}", "xdut up down vdd source ground esd_pad"]),
    ("benches/leakage.sp", ["rup pad up {resd_up}", "rdown pad down {resd_down}", "rsrc source 0 {resd_clamp}",
                            "rret ground 0 {r_vss_return}", "xesd up down vdd source ground esd_pad"]),
])
def test_decks_put_the_resistors_in_series(deck, lines):
    text = (ROOT / deck).read_text()
    for line in lines:
        assert re.search(r"(?m)^" + r"\s+".join(map(re.escape, line.split())) + r"\s*$", text), line


def loads(path):
    """(piece, kind, size, amps at 1 A) of every piece of the zap path."""
    d, paths = built()
    names = {"up": ("pad_up", "cathode_up"), "down": ("pad_down", "anode_down"), "clamp": ("drain_bus", "source_bus")}
    found = [load for name in names[path] for load in paths[name][0].loads(paths[name][1])]
    if path == "clamp":
        found.extend(clamp_loads(d, "drain") + clamp_loads(d, "source"))
    return found


@pytest.mark.parametrize("path", ["up", "down", "clamp"])
def test_zap_path_holds_its_current(path):
    over = []
    for what, kind, size, amps in loads(path):
        ratio = amps * ZAP_A[path] / wiring.zap_limit(kind, size)
        if ratio > 1.0:
            over.append(f"{what} ({kind}): {ratio:.2f} of its limit")
    assert not over, "; ".join(sorted(set(over)))


def test_checked_currents_cover_the_bench_split():
    split = tomllib.loads((ROOT / "tests/cases/esd_split.toml").read_text())["split"]
    assert split["i_dup_a"] <= ZAP_A["up"]
    assert split["i_clamp_a"] <= ZAP_A["clamp"]
    assert split["i_ddn_a"] <= ZAP_A["down"]
