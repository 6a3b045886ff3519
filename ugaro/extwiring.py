# =============================================================================
# extwiring.py    px and p2 wiring of ext_sw from its layout script
# =============================================================================
"""Nodal solve of the px and p2 paths of ext_sw, as layout/ext_sw.tcl draws them.

Each path runs from its port to every licon of its stripes, cut by cut:
the px bar and its via4 rows, the px bus (met2 to met4), each column's
drop, met1, mcons, li, licons and filled diffusion; the p2 exit, the p2
band (met2 to met4) and each stripe's via1, met1, mcons, li and licons.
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

# Zap current that S_x's source and drain paths are drawn for, 150 ns
ZAP_A = 0.3

SIZES = ("pairs", "wf", "p2_band", "p2_exit", "px_bus", "rise", "bar_w", "pin_w", "bar_gap", "pitch", "gap",
         "col_w", "gbar", "bus_gap", "riser", "link_x", "link_w", "ring_w", "ring_in", "ring_e")

# a gencell stripe's li and met1, half a px column's li, and a stripe's
# contact middle to the gate edge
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
    if v["pitch"] != 0.48:
        raise ValueError("the gencell offsets hold for L = 0.15 (pitch 0.48) only")
    g = dict(v)
    g["ppitch"] = 2 * v["pitch"] + 0.29 + v["gap"]
    g["pair_x"] = [k * g["ppitch"] for k in range(v["pairs"])]
    g["column_x"] = [c * g["ppitch"] - v["gap"] / 2.0 for c in range(v["pairs"] + 1)]
    g["devw"] = g["pair_x"][-1] + 2 * v["pitch"] + 0.29
    g["gy1"] = -0.16 - v["gbar"]
    g["gy2"] = v["wf"] + 0.16 + v["gbar"]
    g["bus_px"] = (g["gy1"] - v["bus_gap"] - v["px_bus"], g["gy1"] - v["bus_gap"])
    g["band_p2"] = (v["wf"] - 0.10 - v["p2_band"], v["wf"] - 0.10)
    rx1 = -v["link_x"] - v["link_w"] - v["ring_in"] - v["ring_w"]
    rx2 = g["devw"] + v["ring_e"] + v["ring_w"]
    g["ry"] = (g["bus_px"][0] - v["ring_in"] - v["ring_w"], g["gy2"] + v["ring_in"] + v["ring_w"])
    g["xw"] = rx1 - v["bar_gap"] - v["bar_w"]
    g["xe"] = rx2 + v["bar_gap"] + v["pin_w"]
    g["bar_px"] = (g["xw"], g["ry"][0], g["xw"] + v["bar_w"], g["ry"][1])
    g["fingers"] = 2 * v["pairs"]
    return g


# -----------------------------------------------------------------------------
# Stripes and columns
# -----------------------------------------------------------------------------
def add_stripe(network, name, g, amps, mcons):
    """A p2 stripe: licons into its li, mcons from the li to its met1; the
    licons draw amps in equal shares. Returns the met1 node at each mcon."""
    licons = cut_centres("licon", 0.10, g["wf"] - 0.10)
    points = sorted(set(round(y, 3) for y in licons + mcons))
    network.line("li", STRIPE_LI, [(y, f"{name}li@{y:.3f}") for y in points], "p2 li")
    for y in licons:
        network.via(f"{name}d@{y:.3f}", f"{name}li@{round(y, 3):.3f}", "licon", 1, "p2 licon")
        network.sink(f"{name}d@{y:.3f}", amps / len(licons))
    for y in mcons:
        network.via(f"{name}li@{round(y, 3):.3f}", f"{name}m1@{y:.3f}", "mcon", 1, "p2 mcon")
    return [(y, f"{name}m1@{y:.3f}") for y in mcons]


def add_column(network, name, g, fingers, amps, mcons):
    """A px column: the licons of its one or two stripes, and between two
    stripes the filled diffusion's own licons, into the column's li, and
    mcons from it to the met1. Each finger draws amps / fingers, spread
    evenly along its stripe; it reaches the middle licons through the
    diffusion. Returns the met1 node at each mcon."""
    licons = cut_centres("licon", 0.10, g["wf"] - 0.10)
    pitch = licons[1] - licons[0] if len(licons) > 1 else g["wf"]
    reach = g["gap"] / 2.0 + 0.145
    points = sorted(set(round(y, 3) for y in licons + mcons))
    network.line("li", 2 * COLUMN_LI, [(y, f"{name}li@{y:.3f}") for y in points], "px li")
    for y in licons:
        row = f"{name}li@{round(y, 3):.3f}"
        for side in range(fingers):
            diff = f"{name}d{side}@{y:.3f}"
            network.via(diff, f"{diff}li", "licon", 1, "px licon")
            network.strip(f"{diff}li", row, "li", reach - 0.17, pitch, "px li across")
            network.sink(diff, amps / fingers / len(licons))
            if fingers == 2:
                network.lumped(diff, f"{name}dm@{y:.3f}", DIFFUSION_SHEET * reach / pitch, [], "px diffusion")
        if fingers == 2:
            network.via(f"{name}dm@{y:.3f}", row, "licon", 1, "px licon")
    for y in mcons:
        network.via(f"{name}li@{round(y, 3):.3f}", f"{name}m1@{y:.3f}", "mcon", 1, "px mcon")
    return [(y, f"{name}m1@{y:.3f}") for y in mcons]


def p2_network(path, amps=1.0):
    """PathNetwork of p2 from the middle of its met4 port (the feed "p2") to the licons."""
    g = geometry(path)
    network = PathNetwork()
    q1, q2 = g["band_p2"]
    height = q2 - q1
    stripes = [x + 0.625 for x in g["pair_x"]]
    per_stripe = 2 * amps / g["fingers"]
    for k, x in enumerate(stripes):
        name = f"p2s{k}"
        met1 = add_stripe(network, name, g, per_stripe, cut_centres("mcon", 0.0, g["wf"]))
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
    x1, x2 = stripes[0] - 0.13, stripes[-1] + 0.13
    for via, inset, upper in (("via2", (0.03, 0.05), "3"), ("via3", (0.06, 0.06), "4")):
        rows = len(cut_centres(via, q1 + inset[1], q2 - inset[1]))
        nearest = {}
        for x in cut_centres(via, x1 + inset[0], x2 - inset[0]):
            key = min(xs, key=lambda node: abs(node - x))
            nearest[key] = nearest.get(key, 0) + rows
        lower = str(int(upper) - 1)
        for x, count in nearest.items():
            network.via(f"b{lower}@{x:.3f}", f"b{upper}@{x:.3f}", via, count, f"p2 band {via}")
    return network


def px_network(path, amps=1.0):
    """PathNetwork of px from its bar's met5 (the feed "px") to the licons."""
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
        met1 = add_column(network, name, g, fingers, fingers * per_finger, mcons)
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
    x1, x2 = xs[0] - g["riser"] / 2.0, xs[-1] + g["riser"] / 2.0
    for via, inset, upper in (("via2", (0.03, 0.05), "3"), ("via3", (0.06, 0.06), "4")):
        rows = len(cut_centres(via, p1 + inset[1], p2 - inset[1]))
        nearest = {}
        for x in cut_centres(via, x1 + inset[0], x2 - inset[0]):
            key = min(xs, key=lambda node: abs(node - x))
            nearest[key] = nearest.get(key, 0) + rows
        lower = str(int(upper) - 1)
        for x, count in nearest.items():
            network.via(f"a{lower}@{x:.3f}", f"a{upper}@{x:.3f}", via, count, f"px bus {via}")

    # bar: via3 at the bus, met4 and met5 along it, via4 in rows, the port
    # at its middle
    bx1, by1, bx2, by2 = g["bar_px"]
    yb = round((p1 + p2) / 2.0, 3)
    ym = round((by1 + by2) / 2.0, 3)
    network.via(f"a3@{bar:.3f}", f"a4@{bar:.3f}", "via3", cuts("via3", bx2 - bx1 - 0.4, height - 0.12), "px bar via3")
    network.tie(f"a4@{bar:.3f}", f"r4@{yb:.3f}")
    rows = [round(y, 3) for y in cut_centres("via4", by1 + 0.25, by2 - 0.25)]
    across = len(cut_centres("via4", bx1 + 0.25, bx2 - 0.25))
    network.line("metal4", bx2 - bx1, [(y, f"r4@{y:.3f}") for y in sorted(set(rows + [yb]))], "px bar metal4")
    network.line("metal5", bx2 - bx1, [(y, f"r5@{y:.3f}") for y in sorted(set(rows + [ym]))], "px bar metal5")
    for y in rows:
        network.via(f"r4@{y:.3f}", f"r5@{y:.3f}", "via4", across, "px bar via4")
    network.tie(f"r5@{ym:.3f}", "px")
    return network


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def access_ohms(path):
    """Diffusion from each contact's middle to the gate, all fingers on one side."""
    g = geometry(path)
    return DIFFUSION_SHEET * ACCESS / g["wf"] / g["fingers"]


def model_ohms(path, models):
    """The S/D resistance that the kit's model puts on one side of all fingers."""
    g = geometry(path)
    return nfet_diffusion_ohms(models, g["wf"], 1) / 2.0 / g["fingers"]


def ext_wiring(path, models):
    """{px, p2}: the series resistors of the level above, in ohm: each
    path's network and diffusion access, less what the model already holds."""
    common = access_ohms(path) - model_ohms(path, models)
    return {"px": px_network(path).series_ohms("px") + common,
            "p2": p2_network(path).series_ohms("p2") + common}


def zap_loads(path, amps=ZAP_A):
    """{net: [(piece, kind, amps, ratio to its limit)]}, the worst of each piece."""
    found = {}
    for net, network in (("px", px_network(path, amps)), ("p2", p2_network(path, amps))):
        worst = {}
        for what, kind, size, current in network.loads(net):
            ratio = current / zap_limit(kind, size)
            if ratio > worst.get((what, kind), (0.0, 0.0))[1]:
                worst[what, kind] = (current, ratio)
        found[net] = sorted(((what, kind, current, ratio) for (what, kind), (current, ratio) in worst.items()),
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
    print(f"network_px = {px_network(script).series_ohms('px'):.4f}")
    print(f"network_p2 = {p2_network(script).series_ohms('p2'):.4f}")
    print(f"access = {access_ohms(script):.4f}")
    print(f"model = {model_ohms(script, models):.4f}")
    for net, ohms in ext_wiring(script, models).items():
        print(f"rext_{net} = {ohms:.4f}")
    for net, loads in zap_loads(script).items():
        for what, kind, current, ratio in loads[:4]:
            print(f"zap {net:<3} {what:<18} {kind:<7} {1e3 * current:7.2f} mA  {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
