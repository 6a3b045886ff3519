# =============================================================================
# test_buf_wiring.py    Buffer wiring resistance against the drawn geometry
# =============================================================================
import re
from pathlib import Path

import pytest

from conftest import magic_extract_figures
from ugaro import wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/out_buf.tcl"
WIRING = ROOT / "spice/wiring_out_buf.spice"
GDS = ROOT / "build/layout/out_buf.gds"


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def wiring_params():
    return wiring.spice_numbers(WIRING)


def script_variables():
    text = SCRIPT.read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^set (\w+)\s+(-?[0-9.]+)\s*(?:;|$)", text)}
    slots = re.search(r"(?m)^set slots\s+\{([0-9 ]+)\}", text)
    assert slots, "layout/out_buf.tcl has no slots line"
    found["slots"] = [int(word) for word in slots.group(1).split()]
    return found


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------
def cuts(kind, width, height=None):
    """Cuts in a via rectangle, or in one row of them along a width."""
    _, border, size, _ = wiring.VIA[kind]
    count = wiring.cuts(kind, width, size + 2 * border if height is None else height)
    assert count > 0, f"a {kind} of {width} x {height} um holds no cut"
    return count


def sn(value):
    return round(value * 200.0) / 200.0


def devw(n, length):
    return (n - 1) * 0.48 + 0.77 if length == 0.15 else (n - 1) * 0.79 + 1.08


def pitch(length):
    return 0.48 if length == 0.15 else 0.79


def finger_x(cx, n, length, i):
    return cx + (i - (n - 1) / 2.0) * pitch(length)


def stripe_x(cx, n, length, j):
    return cx + (j - n / 2.0) * pitch(length)


def tapped_line(sheet, width, feed, sinks):
    """Power-equivalent resistance, in units of the total current squared, of a
    straight strip fed at `feed` that delivers (position, share) to its sinks."""
    assert sum(share for _, share in sinks) == pytest.approx(1.0)
    total = 0.0
    for side in (-1, 1):
        beyond = sorted(((x - feed) * side, share) for x, share in sinks if (x - feed) * side > 0)
        carried = sum(share for _, share in beyond)
        last = 0.0
        for distance, share in beyond:
            total += sheet * (distance - last) / width * carried ** 2
            carried -= share
            last = distance
    return total


def stripe_met1(sheet, top, bottom, at):
    """A 0.23 um gencell stripe fed uniformly from top to bottom and drained at `at`."""
    length = top - bottom
    per_um = sheet / 0.23
    ohms = 0.0
    for span in (top - at, at - bottom):
        if span > 0:
            ohms += per_um * span * (span / length) ** 2 / 3.0
    return ohms


def contact(kit, width, diffusion):
    """Licons and mcons down one gencell stripe of a finger of this width."""
    column = width - 0.12
    return kit[f"cont_{diffusion}"] / cuts("licon", column) + kit["cont_mcon"] / cuts("mcon", column)


# -----------------------------------------------------------------------------
# Geometry of layout/out_buf.tcl
# -----------------------------------------------------------------------------
def floorplan(v):
    g = dict(v)
    g["ys"] = 0.0
    g["ysbar"] = g["ys"] + v["ws"] / 2 + 0.16
    g["ymid2"] = g["ysbar"] + v["hm"] + v["mgap"] + v["ht"]
    g["yf"] = sn(g["ymid2"] + v["tgap"] + v["wf"] / 2 + 0.16 + v["hg"])
    g["ytop2"] = g["yf"] + v["wf"] / 2 + 0.16 + v["hg"] + v["tgap"] + v["ht"]
    g["ybus1"] = g["ytop2"] + v["bgap"]
    g["ybus2"] = g["ybus1"] + v["hb"]
    g["ypin1"] = g["ybus2"] + v["pgap"]
    g["ypin2"] = g["ypin1"] + 0.6
    g["yvss2"] = g["ys"] - v["ws"] / 2 - v["sgap"]
    g["yvss1"] = g["yvss2"] - v["hvss"]
    g["yp"] = sn(g["yvss1"] - v["wgap"] - 0.5 - v["wp"] / 2)
    g["ypbar"] = g["yp"] + v["wp"] / 2 + 0.205
    g["yntap2"] = g["yp"] - v["wp"] / 2 - v["ngap"]
    g["yntap1"] = g["yntap2"] - v["ht"]

    nff = int(v["nff"])
    g["wfol"] = devw(nff, v["lf"])
    g["xm5"] = sn(-(v["cgap"] / 2 + g["wfol"] / 2))
    edge = g["xm5"] - g["wfol"] / 2 + 0.05
    g["line_gate"] = (edge, edge + v["lwg"])
    edge += v["lwg"] + v["lsp"]
    g["line_vdd"] = (edge, edge + v["lwd"])
    edge += v["lwd"] + v["lsp"]
    g["line_out"] = (edge, edge + v["lws"])
    g["ysrc1"] = g["yf"] - v["gs"] / 2 - v["hs"]
    g["ydrn1"] = g["yf"] + v["gs"] / 2
    g["yout1"] = g["ys"] - v["gss"] / 2 - v["hss"]

    slots = v["slots"]
    nslots = len(slots)
    wsink = devw(1, v["lm"])
    spitch = wsink + v["dgap"]
    g["slotx"] = [(k - (nslots + 1) / 2.0) * spitch for k in range(nslots + 2)]
    g["sinks"] = []
    for k, device in enumerate(slots, start=1):
        cx = g["slotx"][k]
        west, east = stripe_x(cx, 1, v["lm"], 0), stripe_x(cx, 1, v["lm"], 1)
        drain, source = (east, west) if k <= nslots // 2 else (west, east)
        g["sinks"].append((device, drain, source))
    xring = sn(g["slotx"][-1] + wsink / 2 + v["rgap"])
    g["xriser"] = xring + v["ht"] + 0.4
    return g


# -----------------------------------------------------------------------------
# Each path, from its port to the devices
# -----------------------------------------------------------------------------
def gate_ohms(kit, g):
    """o1 label, met3 line, both landings and bars, finger contacts and poly."""
    nff, wf, lf, hg = int(g["nff"]), g["wf"], g["lf"], g["hg"]
    lx1, lx2 = g["line_gate"]
    xf = [finger_x(g["xm5"], nff, lf, i) for i in range(nff)]
    gx1, gx2 = xf[0] - 0.145, xf[-1] + 0.145
    vx1, vx2 = max(lx1 + 0.03, gx1 + 0.06), min(lx2 - 0.03, gx2 - 0.06)
    landing = kit["cont_via1"] / cuts("via1", vx2 - vx1, hg - 0.12) + kit["cont_via2"] / cuts("via2", vx2 - vx1, hg - 0.10)
    bar = tapped_line(kit["sheet_m1"], hg, (vx1 + vx2) / 2, [(x, 1.0 / nff) for x in xf])
    top = g["yf"] + wf / 2 + 0.16 + hg / 2
    bottom = g["yf"] - wf / 2 - 0.16 - hg / 2
    label = (g["ypin1"] + g["ypin2"]) / 2
    line_top = kit["sheet_m3"] * (label - top) / g["lwg"]
    line_between = kit["sheet_m3"] * (top - bottom) / g["lwg"]
    # half the current through each end, half of it down the line between
    ends = 2 * (landing + bar) / 4 + line_between / 4
    fingers = kit["sheet_poly"] * wf / (12 * lf * nff) + (kit["cont_poly"] + kit["cont_mcon"]) / (2 * nff)
    return line_top + ends + fingers


def source_ohms(kit, g):
    """Follower source stripes, source strap, met3 line to the outp label."""
    nff, wf, hs, lf = int(g["nff"]), g["wf"], g["hs"], g["lf"]
    stripes = [stripe_x(g["xm5"], nff, lf, j) for j in range(1, nff, 2)]
    via_y = g["ysrc1"] + hs / 2
    column = (wf - 0.12) / 2
    stripe = (contact(kit, wf, "ndiff") + stripe_met1(kit["sheet_m1"], g["yf"] + column, g["yf"] - column, via_y)
              + kit["cont_via1"] / cuts("via1", 0.26, hs - 0.12))
    lx1, lx2 = g["line_out"]
    strap = tapped_line(kit["sheet_m2"], hs, (lx1 + lx2) / 2, [(x, 1.0 / len(stripes)) for x in stripes])
    via = kit["cont_via2"] / cuts("via2", g["lws"] - 0.06, hs - 0.10)
    line = kit["sheet_m3"] * (via_y - (g["yout1"] + 0.25)) / g["lws"]
    return stripe / len(stripes) + strap + via + line


def drain_ohms(kit, g):
    """Follower drain stripes, drain strap, met3 line, via3 and the vdd bus to
    its label, for one follower."""
    nff, wf, hs, lf, hb = int(g["nff"]), g["wf"], g["hs"], g["lf"], g["hb"]
    via_y = g["ydrn1"] + hs / 2
    column = (wf - 0.12) / 2
    stripe = (contact(kit, wf, "ndiff") + stripe_met1(kit["sheet_m1"], g["yf"] + column, g["yf"] - column, via_y)
              + kit["cont_via1"] / cuts("via1", 0.26, hs - 0.12))
    shares = [(1 if j in (0, nff) else 2) / nff for j in range(0, nff + 1, 2)]
    xs = [stripe_x(g["xm5"], nff, lf, j) for j in range(0, nff + 1, 2)]
    lx1, lx2 = g["line_vdd"]
    strap = tapped_line(kit["sheet_m2"], hs, (lx1 + lx2) / 2, list(zip(xs, shares)))
    via2 = kit["cont_via2"] / cuts("via2", g["lwd"] - 0.06, hs - 0.10)
    line = kit["sheet_m3"] * ((g["ybus1"] + g["ybus2"]) / 2 - via_y) / g["lwd"]
    via3 = kit["cont_via3"] / cuts("via3", g["lwd"] - 0.06, hb - 0.06)
    bus = kit["sheet_m4"] * abs((lx1 + lx2) / 2) / hb
    return sum(share ** 2 for share in shares) * stripe + strap + via2 + line + via3 + bus


def sink_unit_ohms(kit, g):
    """One sink finger's source: contacts, its stripe and the drop to the vss row."""
    ws, ys = g["ws"], g["ys"]
    column = (ws - 0.12) / 2
    stripe = stripe_met1(kit["sheet_m1"], ys + column, ys - column, ys - column)
    extension = kit["sheet_m1"] * ((ys - column) - (g["yvss1"] + g["yvss2"]) / 2) / 0.23
    return contact(kit, ws, "ndiff") + stripe + extension


def vss_ohms(kit, g):
    """Every sink and mirror finger into the vss row (met1 and met2), to the label."""
    units = g["sinks"]
    row = tapped_line(1.0 / (1.0 / kit["sheet_m1"] + 1.0 / kit["sheet_m2"]), g["hvss"], 0.0,
                      [(source, 1.0 / len(units)) for _, _, source in units])
    return row + sink_unit_ohms(kit, g) / len(units)


def irep_ohms(kit, g):
    """M12's drain stripes to the irep strap, and along it to the label."""
    npf, wp, lm, hirep = int(g["npf"]), g["wp"], g["lm"], g["hirep"]
    drains = [stripe_x(0.0, npf, lm, 2 * i + 1) for i in range(npf // 2) if i % 4 in (1, 2)]
    column = (wp - 0.12) / 2
    stripe = (contact(kit, wp, "pdiff") + stripe_met1(kit["sheet_m1"], g["yp"] + column, g["yp"] - column, g["yp"])
              + kit["cont_via1"] / cuts("via1", 0.26, hirep - 0.12))
    strap = tapped_line(kit["sheet_m2"], hirep, 0.0, [(x, 1.0 / len(drains)) for x in drains])
    return strap + stripe / len(drains)


def pgate_ohms(kit, g):
    """M10's drain, its stack, the met3 riser and the pfet gate bar to M11's drains."""
    ws, ys, wp, lm, hm, npf = g["ws"], g["ys"], g["wp"], g["lm"], g["hm"], int(g["npf"])
    xm10 = next(drain for device, drain, _ in g["sinks"] if device == 10)
    column = (ws - 0.12) / 2
    stack_y = ys - ws / 2 - 0.58
    stack = kit["cont_via1"] / cuts("via1", g["wstack"], 0.28) + kit["cont_via2"] / cuts("via2", g["wstack"], 0.28)
    m10 = (contact(kit, ws, "ndiff") + stripe_met1(kit["sheet_m1"], ys + column, ys - column, ys - column)
           + kit["sheet_m1"] * ((ys - column) - stack_y) / 0.23)
    riser = kit["sheet_m3"] * (stack_y - (g["ypbar"] + hm / 2)) / g["lwr"]
    drains = [stripe_x(0.0, npf, lm, 2 * i + 1) for i in range(npf // 2) if i % 4 in (0, 3)]
    bar = tapped_line(kit["sheet_m1"], hm, xm10, [(x, 1.0 / len(drains)) for x in drains])
    pcolumn = (wp - 0.12) / 2
    top = g["yp"] + pcolumn
    fill = kit["sheet_m1"] * (g["ypbar"] + hm / 2 - top) / 0.23
    m11 = contact(kit, wp, "pdiff") + stripe_met1(kit["sheet_m1"], top, g["yp"] - pcolumn, top) + fill
    return m10 + 2 * stack + riser + bar + m11 / len(drains)


def pfet_vdd_ohms(kit, g):
    """pfet sources down to the n-tap row, out to both risers, up to the vdd label."""
    npf, wp, lm, ht, hb, lwv = int(g["npf"]), g["wp"], g["lm"], g["ht"], g["hb"], g["lwv"]
    column = (wp - 0.12) / 2
    bottom = g["yp"] - column
    row_y = (g["yntap1"] + g["yntap2"]) / 2
    unit = (contact(kit, wp, "pdiff") + stripe_met1(kit["sheet_m1"], g["yp"] + column, bottom, bottom)
            + kit["sheet_m1"] * (bottom - row_y) / 0.23)
    shares = [(1 if j in (0, npf) else 2) / npf for j in range(0, npf + 1, 2)]
    xs = [stripe_x(0.0, npf, lm, j) for j in range(0, npf + 1, 2)]
    stripes = sum(share ** 2 for share in shares) * unit
    # each half of the row to its own riser
    half = [(x, 2 * share) for x, share in zip(xs, shares) if x > 0]
    half += [(x, share) for x, share in zip(xs, shares) if x == 0]
    riser_x = g["xriser"] + lwv / 2
    row = tapped_line(kit["sheet_m1"], ht, riser_x, half)
    stack = kit["cont_via1"] / cuts("via1", lwv - 0.02, ht - 0.02) + kit["cont_via2"] / cuts("via2", lwv, ht)
    riser = kit["sheet_m3"] * ((g["ybus1"] + g["ybus2"]) / 2 - row_y) / lwv
    via3 = kit["cont_via3"] / cuts("via3", lwv - 0.06, hb - 0.06)
    bus = kit["sheet_m4"] * riser_x / hb
    return stripes + (row + stack + riser + via3 + bus) / 2


def ibias_ohms(kit, g):
    """The ibias label on the gate bar into M9's drain, which it is tied to."""
    ws, ys, hm = g["ws"], g["ys"], g["hm"]
    column = (ws - 0.12) / 2
    fill = kit["sheet_m1"] * (g["ysbar"] + hm / 2 - (ys + column)) / 0.23
    return contact(kit, ws, "ndiff") + stripe_met1(kit["sheet_m1"], ys + column, ys - column, ys + column) + fill


PATHS = {
    "rbuf_gate": gate_ohms,
    "rbuf_out": source_ohms,
    "rbuf_vdd": lambda kit, g: drain_ohms(kit, g) / 2,
    "rbuf_vss": vss_ohms,
    "rbuf_irep": irep_ohms,
    "rbuf_pgate": pgate_ohms,
    "rbuf_pvdd": pfet_vdd_ohms,
    "rbuf_ibias": ibias_ohms,
}


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(PATHS))
def test_resistance_matches_the_layout_script(name):
    kit = wiring_params()
    expected = PATHS[name](kit, floorplan(script_variables()))
    assert kit[name] == pytest.approx(expected, rel=0.02), f"{name}: the script's geometry gives {expected:.4f} ohm"


def test_follower_fingers_match_the_schematic():
    v = script_variables()
    netlist = (ROOT / "xschem/out_buf.sch").read_text()
    follower = re.search(r"name=M5 L=([0-9.]+) W=([0-9.]+) nf=(\d+) mult=(\d+)", netlist)
    assert follower, "no M5 in xschem/out_buf.sch"
    length, width, nf, mult = (float(value) for value in follower.groups())
    assert v["lf"] == length
    assert v["wf"] * v["nff"] == pytest.approx(width * mult)
    assert v["wf"] == pytest.approx(width / nf)


def test_sheet_and_contact_values_are_the_kits():
    resist, contacts = magic_extract_figures()
    kit = wiring_params()
    assert kit["sheet_poly"] == resist["allpolynonres"]
    for layer in ("m1", "m2", "m3", "m4"):
        assert kit[f"sheet_{layer}"] == resist[f"all{layer}"]
    assert kit["cont_ndiff"] == contacts["ndc,nsc"]
    assert kit["cont_pdiff"] == contacts["pdc,psc"]
    assert kit["cont_poly"] == contacts["pc,xpc"]
    assert kit["cont_mcon"] == contacts["mcon"]
    assert kit["cont_via1"] == contacts["m2c"]
    assert kit["cont_via2"] == contacts["m3c"]
    assert kit["cont_via3"] == contacts["via3"]


def test_stripe_contacts_match_the_gds():
    # every follower stripe of M5, the outer drain stripes too, and every sink stripe
    try:
        import klayout.db as db
    except ImportError:
        pytest.fail("the klayout Python module is needed to read the GDS")
    if not GDS.is_file():
        pytest.fail("build/layout/out_buf.gds is missing: run make gds")
    layout = db.Layout()
    layout.read(str(GDS))
    layers = {name: db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*number)))
              for name, number in (("licon", (66, 44)), ("mcon", (67, 44)))}

    def count(name, x, y, width):
        box = db.Box(round(1000 * (x - 0.1)), round(1000 * (y - width / 2)), round(1000 * (x + 0.1)), round(1000 * (y + width / 2)))
        return (layers[name] & db.Region(box)).count()

    g = floorplan(script_variables())
    nff, lf = int(g["nff"]), g["lf"]
    stripes = [(stripe_x(g["xm5"], nff, lf, j), g["yf"], g["wf"]) for j in range(nff + 1)]
    stripes += [(x, g["ys"], g["ws"]) for _, drain, source in g["sinks"] for x in (drain, source)]
    for x, y, width in stripes:
        assert count("licon", x, y, width) == cuts("licon", width - 0.12), (x, y)
        assert count("mcon", x, y, width) == cuts("mcon", width - 0.12), (x, y)
