# =============================================================================
# extwiring.py    px, p2 and vss wiring of ext_sw from its layout script
# =============================================================================
"""Nodal solve of the px, p2 and vss paths of ext_sw, as layout/ext_sw.tcl draws them.

Each path runs from its port to every licon of its stripes, cut by cut.
S_x's px path is the px bar and its via4 rows, the px bus (met2 to met4),
each column's drop, met1, mcons, li, licons and filled diffusion; its p2
path the p2 exit, the p2 band (met2 to met4) and each stripe's via1, met1,
mcons, li and licons. S_sh's px path runs up the bar and along its px
band to its stripes, and its vss path from the met5 bar on the vss bus
along the bus, down each column's drop and on as S_x's px columns do.
Every finger draws an equal share. The series figure is the
power-equivalent resistance of the network, as in ugaro.wiring, and the
same network carrying 0.3 A gives each piece's zap current.

``python -m ugaro.extwiring`` prints the figures and the zap loads.
"""

import os
import sys
from pathlib import Path

from ugaro.wiring import (DIFFUSION_SHEET, PathNetwork, cut_centres, cuts, need, nfet_diffusion_ohms,
                          script_variables, zap_limit)

# Zap current that the source and drain paths of S_x and S_sh are drawn
# for, 150 ns
ZAP_A = 0.3

SIZES = ("pairs", "wf", "p2_band", "p2_exit", "px_bus", "rise", "sh_pairs", "sh_wf", "sh_band", "sh_bus", "sh_m1",
         "sh_li", "vss_bar", "bar_w", "pin_w", "bar_gap", "lg", "mid", "gap", "col_w", "gbar", "bus_gap", "riser",
         "link_x", "link_w", "ring_w", "ring_in", "ring_e")

# a stripe's li, S_x's p2 stripe met1, half a column's li, and an outer
# stripe's contact middle to the gate edge (a middle stripe's is mid / 2)
STRIPE_LI = 0.17
STRIPE_MET1 = 0.23
COLUMN_LI = 0.37
ACCESS = 0.165


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
def geometry(path):
    """The floorplan of layout/ext_sw.tcl, recomputed from its set lines."""
    v = dict(zip(SIZES, need(script_variables(path), *SIZES)))
    v["pairs"] = int(v["pairs"])
    v["sh_pairs"] = int(v["sh_pairs"])
    if v["lg"] != 0.15:
        raise ValueError("the pair offsets hold for L = 0.15 only")
    g = dict(v)
    width = 0.92 + v["mid"]
    g["ppitch"] = width + v["gap"]
    g["pair_x"] = [k * g["ppitch"] for k in range(v["pairs"])]
    g["stripe_x"] = [x + 0.46 + v["mid"] / 2.0 for x in g["pair_x"]]
    g["column_x"] = [c * g["ppitch"] - v["gap"] / 2.0 for c in range(v["pairs"] + 1)]
    g["devw"] = g["pair_x"][-1] + width
    g["gy1"] = -0.16 - v["gbar"]
    g["gy2"] = v["wf"] + 0.16 + v["gbar"]
    g["bus_px"] = (g["gy1"] - v["bus_gap"] - v["px_bus"], g["gy1"] - v["bus_gap"])
    g["band_p2"] = (v["wf"] - 0.10 - v["p2_band"], v["wf"] - 0.10)
    rx1 = -v["link_x"] - v["link_w"] - v["ring_in"] - v["ring_w"]
    rx2 = g["devw"] + v["ring_e"] + v["ring_w"]
    g["ry"] = (g["bus_px"][0] - v["ring_in"] - v["ring_w"], g["gy2"] + v["ring_in"] + v["ring_w"])
    g["rx1"] = rx1
    g["xw"] = rx1 - v["bar_gap"] - v["bar_w"]
    g["xe"] = rx2 + v["bar_gap"] + v["pin_w"]
    g["fingers"] = 2 * v["pairs"]

    # S_sh on the same pitch, above S_x's ring
    g["sh_stripe_x"] = [k * g["ppitch"] + 0.46 + v["mid"] / 2.0 for k in range(v["sh_pairs"])]
    g["sh_column_x"] = [c * g["ppitch"] - v["gap"] / 2.0 for c in range(v["sh_pairs"] + 1)]
    g["sh_y0"] = g["ry"][1] + v["ring_in"] + v["gbar"] + 0.16
    g["sh_y1"] = g["sh_y0"] + v["sh_wf"]
    g["band_sh"] = (g["sh_y0"] + 0.10, g["sh_y0"] + 0.10 + v["sh_band"])
    sh_gy2 = g["sh_y1"] + 0.16 + v["gbar"]
    g["bus_vss"] = (sh_gy2 + v["bus_gap"], sh_gy2 + v["bus_gap"] + v["sh_bus"])
    g["sh_fingers"] = 2 * v["sh_pairs"]

    # the px bar runs on north to S_sh's band; the port is its part over
    # S_x's ring, where the core's px line meets it
    g["port_px"] = (g["xw"], g["ry"][0], g["xw"] + v["bar_w"], g["ry"][1])
    g["bar_px"] = (g["xw"], g["ry"][0], g["xw"] + v["bar_w"], g["band_sh"][1] + 0.25)
    g["bar_vss"] = (g["xe"] - v["vss_bar"], g["bus_vss"][0], g["xe"], g["bus_vss"][1])
    return g


# -----------------------------------------------------------------------------
# Stripes and columns
# -----------------------------------------------------------------------------
def add_stripe(network, name, wf, li, amps, mcons, net):
    """A middle stripe of finger width wf: licons into its li of width li,
    mcons from the li to its met1; the licons draw amps in equal shares.
    Returns the met1 node at each mcon."""
    licons = cut_centres("licon", 0.10, wf - 0.10)
    points = sorted(set(round(y, 3) for y in licons + mcons))
    network.line("li", li, [(y, f"{name}li@{y:.3f}") for y in points], f"{net} li")
    for y in licons:
        network.via(f"{name}d@{y:.3f}", f"{name}li@{round(y, 3):.3f}", "licon", 1, f"{net} licon")
        network.sink(f"{name}d@{y:.3f}", amps / len(licons))
    for y in mcons:
        network.via(f"{name}li@{round(y, 3):.3f}", f"{name}m1@{y:.3f}", "mcon", 1, f"{net} mcon")
    return [(y, f"{name}m1@{y:.3f}") for y in mcons]


def add_column(network, name, g, wf, fingers, amps, mcons, net):
    """A column of finger width wf: the licons of its one or two stripes,
    and between two stripes the filled diffusion's own licons, into the
    column's li, and mcons from it to the met1. Each finger draws amps /
    fingers, spread evenly along its stripe; it reaches the middle licons
    through the diffusion. Returns the met1 node at each mcon."""
    licons = cut_centres("licon", 0.10, wf - 0.10)
    pitch = licons[1] - licons[0] if len(licons) > 1 else wf
    reach = g["gap"] / 2.0 + 0.145
    points = sorted(set(round(y, 3) for y in licons + mcons))
    network.line("li", 2 * COLUMN_LI, [(y, f"{name}li@{y:.3f}") for y in points], f"{net} li")
    for y in licons:
        row = f"{name}li@{round(y, 3):.3f}"
        for side in range(fingers):
            diff = f"{name}d{side}@{y:.3f}"
            network.via(diff, f"{diff}li", "licon", 1, f"{net} licon")
            network.strip(f"{diff}li", row, "li", reach - 0.17, pitch, f"{net} li across")
            network.sink(diff, amps / fingers / len(licons))
            if fingers == 2:
                network.lumped(diff, f"{name}dm@{y:.3f}", DIFFUSION_SHEET * reach / pitch, [], f"{net} diffusion")
        if fingers == 2:
            network.via(f"{name}dm@{y:.3f}", row, "licon", 1, f"{net} licon")
    for y in mcons:
        network.via(f"{name}li@{round(y, 3):.3f}", f"{name}m1@{y:.3f}", "mcon", 1, f"{net} mcon")
    return [(y, f"{name}m1@{y:.3f}") for y in mcons]


def band_vias(network, xs, x1, x2, y1, y2, prefix, what):
    """via2 and via3 of a met2 to met4 band from x1 to x2, each cut on the
    node of xs nearest to it."""
    for via, inset, upper in (("via2", (0.03, 0.05), "3"), ("via3", (0.06, 0.06), "4")):
        rows = len(cut_centres(via, y1 + inset[1], y2 - inset[1]))
        nearest = {}
        for x in cut_centres(via, x1 + inset[0], x2 - inset[0]):
            key = min(xs, key=lambda node: abs(node - x))
            nearest[key] = nearest.get(key, 0) + rows
        lower = str(int(upper) - 1)
        for x, count in nearest.items():
            network.via(f"{prefix}{lower}@{x:.3f}", f"{prefix}{upper}@{x:.3f}", via, count, f"{what} {via}")


def add_bar(network, g, taps):
    """The px bar's met4 and met5 with their via4 rows, fed at the middle of
    the port; taps are the heights where a path leaves the bar's met4."""
    bx1, by1, bx2, by2 = g["bar_px"]
    ym = round((g["port_px"][1] + g["port_px"][3]) / 2.0, 3)
    rows = [round(y, 3) for y in cut_centres("via4", by1 + 0.25, by2 - 0.25)]
    across = len(cut_centres("via4", bx1 + 0.25, bx2 - 0.25))
    network.line("metal4", bx2 - bx1, [(y, f"r4@{y:.3f}") for y in sorted(set(rows + taps))], "px bar metal4")
    network.line("metal5", bx2 - bx1, [(y, f"r5@{y:.3f}") for y in sorted(set(rows + [ym]))], "px bar metal5")
    for y in rows:
        network.via(f"r4@{y:.3f}", f"r5@{y:.3f}", "via4", across, "px bar via4")
    network.tie(f"r5@{ym:.3f}", "px")


# -----------------------------------------------------------------------------
# S_x
# -----------------------------------------------------------------------------
def p2_network(path, amps=1.0):
    """PathNetwork of p2 from the middle of its met4 port (the feed "p2") to the licons."""
    g = geometry(path)
    network = PathNetwork()
    q1, q2 = g["band_p2"]
    height = q2 - q1
    stripes = g["stripe_x"]
    per_stripe = 2 * amps / g["fingers"]
    for k, x in enumerate(stripes):
        name = f"p2s{k}"
        met1 = add_stripe(network, name, g["wf"], STRIPE_LI, per_stripe, cut_centres("mcon", 0.0, g["wf"]), "p2")
        vias = cut_centres("via1", q1 + 0.06, q2 - 0.06)
        network.line("metal1", STRIPE_MET1, met1 + [(y, f"{name}m1v@{y:.3f}") for y in vias], "p2 stripe met1")
        for y in vias:
            network.via(f"{name}m1v@{y:.3f}", f"b2@{x:.3f}", "via1", 1, "p2 via1")

    # band: met2 and met3 over the row, met4 on to the port at the east edge
    xs = [round(x, 3) for x in stripes]
    port = round(g["xe"] - g["pin_w"] / 2.0, 3)
    end = round(stripes[-1] + 0.13, 3)
    network.line("metal2", height, [(x, f"b2@{x:.3f}") for x in xs], "p2 band metal2")
    network.line("metal3", height, [(x, f"b3@{x:.3f}") for x in xs], "p2 band metal3")
    start = round(end - 2 * g["ppitch"], 3)
    inner = [x for x in xs if x < start]
    network.line("metal4", height, [(x, f"b4@{x:.3f}") for x in inner + [start]], "p2 band metal4")
    wide = [x for x in xs if x >= start] + [start, end]
    network.line("metal4", max(height, g["p2_exit"]), [(x, f"b4@{x:.3f}") for x in sorted(set(wide))], "p2 exit metal4")
    network.strip(f"b4@{end:.3f}", "p2", "metal4", port - end, g["p2_exit"], "p2 exit metal4")
    band_vias(network, xs, stripes[0] - 0.13, stripes[-1] + 0.13, q1, q2, "b", "p2 band")
    return network


def px_network(path, amps=1.0):
    """PathNetwork of S_x's px side from the px bar's met5 (the feed "px") to the licons."""
    g = geometry(path)
    network = PathNetwork()
    p1, p2 = g["bus_px"]
    q1 = g["band_p2"][0]
    pairs = g["pairs"]
    per_finger = amps / g["fingers"]
    mcons = cut_centres("mcon", 0.10, q1 - 0.10)
    vias = cut_centres("via1", 0.12, g["rise"])
    for c, x in enumerate(g["column_x"]):
        name = f"pxc{c}"
        fingers = 1 if c in (0, pairs) else 2
        met1 = add_column(network, name, g, g["wf"], fingers, fingers * per_finger, mcons, "px")
        network.line("metal1", g["col_w"], met1 + [(y, f"{name}m1v@{y:.3f}") for y in vias], "px column met1")
        drop = [(y, f"{name}m2@{y:.3f}") for y in vias] + [(p2, f"a2@{x:.3f}")]
        network.line("metal2", g["riser"], drop, "px drop metal2")
        for y in vias:
            network.via(f"{name}m1v@{y:.3f}", f"{name}m2@{y:.3f}", "via1", 1, "px via1")

    # bus: met2 under the row, met3 and met4 on to the bar
    height = p2 - p1
    xs = [round(x, 3) for x in g["column_x"]]
    bar = round(g["xw"] + g["bar_w"] / 2.0, 3)
    network.line("metal2", height, [(x, f"a2@{x:.3f}") for x in xs], "px bus metal2")
    for layer in ("metal3", "metal4"):
        suffix = layer[-1]
        network.line(layer, height, [(x, f"a{suffix}@{x:.3f}") for x in [bar] + xs], f"px bus {layer}")
    band_vias(network, xs, xs[0] - g["riser"] / 2.0, xs[-1] + g["riser"] / 2.0, p1, p2, "a", "px bus")

    # bar: via3 at the bus, met4 and met5 along it, via4 in rows
    bx1, bx2 = g["bar_px"][0], g["bar_px"][2]
    yb = round((p1 + p2) / 2.0, 3)
    network.via(f"a3@{bar:.3f}", f"a4@{bar:.3f}", "via3", cuts("via3", bx2 - bx1 - 0.4, height - 0.12), "px bar via3")
    network.tie(f"a4@{bar:.3f}", f"r4@{yb:.3f}")
    add_bar(network, g, [yb])
    return network


# -----------------------------------------------------------------------------
# S_sh
# -----------------------------------------------------------------------------
def shunt_px_network(path, amps=1.0):
    """PathNetwork of S_sh's px side from the px bar's met5 (the feed "px")
    up the bar and along S_sh's px band to its stripes' licons."""
    g = geometry(path)
    network = PathNetwork()
    y0 = g["sh_y0"]
    b1, b2 = g["band_sh"]
    height = b2 - b1
    stripes = g["sh_stripe_x"]
    per_stripe = 2 * amps / g["sh_fingers"]
    vias = cut_centres("via1", b1 - y0 + 0.06, b2 - y0 - 0.06)
    across = len(cut_centres("via1", -g["sh_m1"] / 2.0, g["sh_m1"] / 2.0))
    for k, x in enumerate(stripes):
        name = f"shs{k}"
        met1 = add_stripe(network, name, g["sh_wf"], g["sh_li"], per_stripe, cut_centres("mcon", 0.0, g["sh_wf"]),
                          "shunt px")
        network.line("metal1", g["sh_m1"], met1 + [(y, f"{name}m1v@{y:.3f}") for y in vias], "shunt px stripe met1")
        for y in vias:
            network.via(f"{name}m1v@{y:.3f}", f"c2@{x:.3f}", "via1", across, "shunt px via1")

    # band over the row, its met3 and met4 on west into the bar
    xs = [round(x, 3) for x in stripes]
    bx1, bx2 = g["bar_px"][0], g["bar_px"][2]
    bar = round(bx1 + g["bar_w"] / 2.0, 3)
    network.line("metal2", height, [(x, f"c2@{x:.3f}") for x in xs], "shunt px band metal2")
    for layer in ("metal3", "metal4"):
        suffix = layer[-1]
        network.line(layer, height, [(x, f"c{suffix}@{x:.3f}") for x in [bar] + xs], f"shunt px band {layer}")
    band_vias(network, xs, stripes[0] - g["sh_m1"] / 2.0, stripes[-1] + g["sh_m1"] / 2.0, b1, b2, "c", "shunt px band")
    yb = round((b1 + b2) / 2.0, 3)
    network.via(f"c3@{bar:.3f}", f"c4@{bar:.3f}", "via3", cuts("via3", bx2 - bx1 - 0.4, height - 0.12), "px bar via3")
    network.tie(f"c4@{bar:.3f}", f"r4@{yb:.3f}")
    add_bar(network, g, [yb])
    return network


def shunt_vss_network(path, amps=1.0):
    """PathNetwork of S_sh's vss side from the middle of the vss bus's met5
    bar (the feed "vss") along the bus and down each column's drop to the
    licons."""
    g = geometry(path)
    network = PathNetwork()
    y0, y1 = g["sh_y0"], g["sh_y1"]
    b2 = g["band_sh"][1]
    v1, v2 = g["bus_vss"]
    pairs = g["sh_pairs"]
    per_finger = amps / g["sh_fingers"]
    mcons = cut_centres("mcon", 0.10, g["sh_wf"] - 0.10)
    vias = cut_centres("via1", b2 - y0 + 0.20, g["sh_wf"] - 0.12)
    across = len(cut_centres("via1", -g["sh_m1"] / 2.0, g["sh_m1"] / 2.0))
    for c, x in enumerate(g["sh_column_x"]):
        name = f"vssc{c}"
        fingers = 1 if c in (0, pairs) else 2
        met1 = add_column(network, name, g, g["sh_wf"], fingers, fingers * per_finger, mcons, "vss")
        network.line("metal1", g["sh_m1"], met1 + [(y, f"{name}m1v@{y:.3f}") for y in vias], "vss column met1")
        drop = [(y, f"{name}m2@{y:.3f}") for y in vias] + [(v1 - y0, f"e2@{x:.3f}")]
        network.line("metal2", g["sh_m1"], drop, "vss drop metal2")
        for y in vias:
            network.via(f"{name}m1v@{y:.3f}", f"{name}m2@{y:.3f}", "via1", across, "vss via1")

    # bus from the columns east to the bar, via4 along the bar
    height = v2 - v1
    xb1, _, xb2, _ = g["bar_vss"]
    studs = [round(x, 3) for x in cut_centres("via4", xb1 + 0.19, xb2 - 0.19)]
    rows = len(cut_centres("via4", v1 + 0.19, v2 - 0.19))
    xs = sorted(set([round(x, 3) for x in g["sh_column_x"]] + studs))
    for layer in ("metal2", "metal3", "metal4"):
        suffix = layer[-1]
        network.line(layer, height, [(x, f"e{suffix}@{x:.3f}") for x in xs], f"vss bus {layer}")
    band_vias(network, xs, g["rx1"], g["xe"], v1, v2, "e", "vss bus")
    feed = round((xb1 + xb2) / 2.0, 3)
    network.line("metal5", height, [(x, f"e5@{x:.3f}") for x in sorted(set(studs + [feed]))], "vss bar metal5")
    for x in studs:
        network.via(f"e4@{x:.3f}", f"e5@{x:.3f}", "via4", rows, "vss bar via4")
    network.tie(f"e5@{feed:.3f}", "vss")
    return network


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def access_ohms(path):
    """Diffusion from each contact's middle to the gate, all fingers on one
    side: {px, p2} of S_x and {shunt_px, vss} of S_sh."""
    g = geometry(path)
    outer, middle = ACCESS, g["mid"] / 2.0
    return {"px": DIFFUSION_SHEET * outer / g["wf"] / g["fingers"],
            "p2": DIFFUSION_SHEET * middle / g["wf"] / g["fingers"],
            "shunt_px": DIFFUSION_SHEET * middle / g["sh_wf"] / g["sh_fingers"],
            "vss": DIFFUSION_SHEET * outer / g["sh_wf"] / g["sh_fingers"]}


def model_ohms(path, models):
    """The S/D resistance that the kit's model puts on one side of all
    fingers: {S_x, S_sh}."""
    g = geometry(path)
    return {"S_x": nfet_diffusion_ohms(models, g["wf"], 1) / 2.0 / g["fingers"],
            "S_sh": nfet_diffusion_ohms(models, g["sh_wf"], 1) / 2.0 / g["sh_fingers"]}


def side_ohms(path, models):
    """{px, p2, shunt_px, vss}: each side's network and diffusion access,
    less what the model already holds on that side."""
    access = access_ohms(path)
    model = model_ohms(path, models)
    return {"px": px_network(path).series_ohms("px") + access["px"] - model["S_x"],
            "p2": p2_network(path).series_ohms("p2") + access["p2"] - model["S_x"],
            "shunt_px": shunt_px_network(path).series_ohms("px") + access["shunt_px"] - model["S_sh"],
            "vss": shunt_vss_network(path).series_ohms("vss") + access["vss"] - model["S_sh"]}


def level_above(sides):
    """{px, p2, vss}: the series resistors of the level above, in ohm, from
    side_ohms. rext_vss sits in series with the vss port, which only S_sh's
    current uses, and S_sh's current passes rext_px as well, so rext_vss is
    both of S_sh's sides less rext_px."""
    vss = sides["shunt_px"] + sides["vss"] - sides["px"]
    if vss < 0:
        raise ValueError(f"S_sh's wiring, {sides['shunt_px'] + sides['vss']:.4f} ohm, is less than rext_px")
    return {"px": sides["px"], "p2": sides["p2"], "vss": vss}


def ext_wiring(path, models):
    """{px, p2, vss}: the series resistors of the level above, in ohm."""
    return level_above(side_ohms(path, models))


PATHS = {"px": ("px", px_network), "p2": ("p2", p2_network),
         "shunt_px": ("px", shunt_px_network), "vss": ("vss", shunt_vss_network)}


def networks(path, amps, names=tuple(PATHS)):
    """(name, feed, PathNetwork) of each path in names."""
    return [(name, PATHS[name][0], PATHS[name][1](path, amps)) for name in names]


def zap_loads(path, amps=ZAP_A, names=tuple(PATHS)):
    """{path: [(piece, kind, amps, ratio to its limit)]}, the worst of each
    piece: S_x's px and p2 sides, S_sh's px and vss sides."""
    found = {}
    for name, feed, network in networks(path, amps, names):
        worst = {}
        for what, kind, size, current in network.loads(feed):
            ratio = current / zap_limit(kind, size)
            if ratio > worst.get((what, kind), (0.0, 0.0))[1]:
                worst[what, kind] = (current, ratio)
        found[name] = sorted(((what, kind, current, ratio) for (what, kind), (current, ratio) in worst.items()),
                             key=lambda item: -item[3])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m ugaro.extwiring", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    script = root / "layout/ext_sw.tcl"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    for name, feed, network in networks(script, 1.0):
        print(f"network_{name} = {network.series_ohms(feed):.4f}")
    for side, ohms in access_ohms(script).items():
        print(f"access_{side} = {ohms:.4f}")
    for device, ohms in model_ohms(script, models).items():
        print(f"model_{device} = {ohms:.4f}")
    for net, ohms in ext_wiring(script, models).items():
        print(f"rext_{net} = {ohms:.4f}")
    for name, loads in zap_loads(script).items():
        for what, kind, current, ratio in loads[:4]:
            print(f"zap {name:<8} {what:<22} {kind:<7} {1e3 * current:7.2f} mA  {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
