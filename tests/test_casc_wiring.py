# =============================================================================
# test_casc_wiring.py    Cascode cell wiring resistance against the drawn geometry
# =============================================================================
import math
import re
from pathlib import Path

import pytest

from ugaro import wiring
from ugaro.wiring import SHEET, Network
from ugaro.wiring import via_ohms as cut_ohms

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/lna_casc.tcl"
WIRING = ROOT / "spice/wiring_lna_casc.spice"
SCHEMATIC = ROOT / "xschem/lna_casc.sch"

POLY_SQ = 48.2
POLY_CONTACT = 152.0
STRIPE_W = 0.23                                  # the gencell's met1 on a S/D stripe
CASCODE_AMPS = 4e-3
REPLICA_AMPS = 100e-6


def sn(value):
    """The script's snap to the 5 nm grid, rounding halves away from zero as Tcl does."""
    return math.copysign(math.floor(abs(value) * 200.0 + 0.5), value) / 200.0


# -----------------------------------------------------------------------------
# The script's geometry
# -----------------------------------------------------------------------------
def script():
    text = SCRIPT.read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^set (\w+)\s+(-?[0-9.]+)\b", text)}
    for name, value in re.findall(r"(?m)^set (\w+)\s+\{([^}]*)\}", text):
        found[name] = value.split()
    return found


class Geometry:
    def __init__(self, v):
        self.v = v
        self.nfd = int(v["nf_side"] // v["nrows"])
        self.wdev = self.devw(self.nfd)
        self.wdum = self.devw(v["ndum"])
        self.rowpitch = sn(v["wf"] + 0.32 + 2 * v["hg"] + 2 * v["tgap"] + v["ht"])
        self.xa = sn(-(self.wdum / 2 + v["dgap"] + self.wdev / 2))
        self.xout = sn(self.xa - self.wdev / 2)
        self.xin = sn(self.xa + self.wdev / 2)
        self.lpitch = (self.xin - self.xout) / v["nlines"]
        yringlo = sn(self.rowy(0) - self.rowpitch / 2) - v["ht"] / 2
        yringhi = sn(self.rowy(v["nrows"] - 1) + self.rowpitch / 2) + v["ht"] / 2
        self.bus = {"o": (yringhi + v["bgap"], yringhi + v["bgap"] + v["hb"]),
                    "d": (yringlo - v["bgap"] - v["hb"], yringlo - v["bgap"])}
        self.bus["g"] = (self.bus["o"][1] + v["sb"], self.bus["o"][1] + v["sb"] + v["hb"])
        # MIM row and replica, at the script's own offsets
        pt_cas = v["cas_w"] + 1.86
        nmim = v["ncas"] + 1
        self.ph_cas = v["cas_w"] + 0.4
        self.xsheet2 = (nmim - 1) / 2 * (pt_cas + v["mgap"]) + pt_cas / 2
        self.xcvb = sn((nmim - 1) / 2 * (pt_cas + v["mgap"]))
        self.ymim1 = sn(self.bus["g"][1] + 1.5 + self.ph_cas / 2) - self.ph_cas / 2
        xrep_l = self.xsheet2 + 4.5
        self.nunit = len(v["units"]) + 2
        self.upitch = self.devw(2) + v["dgap"]
        self.xr0 = sn(xrep_l + 2.0 + self.nunit * self.upitch / 2)
        self.xu1 = self.unitx(0) - self.wdum / 2
        self.xu2 = self.unitx(self.nunit - 1) + self.wdum / 2
        self.xrct = sn(self.xu2 + 2.5)
        self.xi = (self.xu1 + self.wdum + 0.2, self.xu1 + self.wdum + 2.2)
        self.xv = (self.xsheet2 + 2.8, self.xsheet2 + 3.8)
        # tank MIMs
        self.pw_ct = v["ct_w"] + 1.86
        self.ph_ct = v["ct_w"] + 0.4
        xo = sn(-self.xdl() + self.wdum / 2 + v["rgap"]) + v["ht"]
        self.mx2 = sn(xo + v["cgap"] + self.pw_ct / 2)
        self.ytop_ct = sn(self.bus["o"][0] - 0.8 - self.ph_ct / 2) + self.ph_ct / 2

    def devw(self, n):
        return (n - 1) * self.v["pitch"] + 0.77

    def rowy(self, r):
        return (r - (self.v["nrows"] - 1) / 2) * self.rowpitch

    def xdl(self):
        return sn(self.xa - self.wdev / 2 - self.v["dgap"] - self.wdum / 2)

    def sx(self, cx, n, j):
        return cx + (j - n / 2) * self.v["pitch"]

    def fx(self, cx, n, i):
        return cx + (i - (n - 1) / 2) * self.v["pitch"]

    def unitx(self, k):
        return self.xr0 + (k - (self.nunit - 1) / 2) * self.upitch

    def strap(self, net, y0):
        gs, hs = self.v["gs"], self.v["hs"]
        return (y0 + gs / 2, y0 + gs / 2 + hs) if net == "o" else (y0 - gs / 2 - hs, y0 - gs / 2)

    def lines(self, net):
        return [sn(self.xout + (n + 0.5) * self.lpitch) for n, p in enumerate(self.v["lpattern"]) if p == net]

    def stripe_ohms(self, offset, strap_height, cover=100.0, top=True):
        """One S/D stripe from its via1 at offset from the stripe's centre to the diffusion.

        The gencell puts licons along the whole stripe and mcons with met1 over
        cover percent of it, at its top or bottom end; the li of the rest
        carries its share of the current to the mcons.
        """
        wf = self.v["wf"]
        length = wf - 0.12                                  # the gencell's contact length
        covered = length * cover / 100.0
        if cover >= 100.0:
            lo, hi = -length / 2, length / 2
        elif top:
            lo, hi = length / 2 - 0.085 - covered, length / 2 - 0.085
        else:
            lo, hi = -length / 2 + 0.085, -length / 2 + 0.085 + covered
        bare = length - (hi - lo)
        li = (bare / length) ** 2 * SHEET["li"] * bare / (3 * 0.17)
        a, b = offset - lo, hi - offset
        assert a > 0 and b > 0, "the strap's via1 lies off the stripe's met1"
        arms = SHEET["metal1"] / (3 * STRIPE_W) * (a ** 3 + b ** 3) / (a + b) ** 2
        return (cut_ohms("via1", 0.26, strap_height - 0.12) + arms + li
                + cut_ohms("mcon", 0.17, hi - lo) + cut_ohms("licon", 0.17, length))


# -----------------------------------------------------------------------------
# Networks
# -----------------------------------------------------------------------------
def cascode(g, net):
    """Port label at the middle of M3's bus to M3's stripes of one net."""
    v = g.v
    lw, hb, hs = v["lw"], v["hb"], v["hs"]
    finger = CASCODE_AMPS / v["nf_side"]
    ybus = sum(g.bus[net]) / 2
    lines = g.lines(net)
    network = Network()
    network.line("metal4", hb, [(g.xa, "feed")] + [(x, f"bus{k}") for k, x in enumerate(lines)])
    for k, x in enumerate(lines):
        network.resistor(f"bus{k}", f"top{k}", cut_ohms("via3", lw - 0.06, hb - 0.06))
        points = [(ybus, f"top{k}")]
        for r in range(int(v["nrows"])):
            y1, y2 = g.strap(net, g.rowy(r))
            points.append(((y1 + y2) / 2, f"line{k}row{r}"))
            network.resistor(f"line{k}row{r}", f"strap{r}at{k}", cut_ohms("via2", lw - 0.06, hs - 0.1))
        network.line("metal3", lw, points)
    for r in range(int(v["nrows"])):
        y0 = g.rowy(r)
        y1, y2 = g.strap(net, y0)
        stripe = g.stripe_ohms((y1 + y2) / 2 - y0, hs, v["cover"], top=(net == "o"))
        points = [(x, f"strap{r}at{k}") for k, x in enumerate(lines)]
        for j in range(g.nfd + 1):
            if (j % 2 == 0) != (net == "o"):
                continue
            points.append((g.sx(g.xa, g.nfd, j), f"strap{r}j{j}"))
            network.resistor(f"strap{r}j{j}", f"stripe{r}j{j}", stripe)
            network.sink(f"stripe{r}j{j}", finger * ((j > 0) + (j < g.nfd)))
        network.line("metal2", hs, points)
    return network.series_ohms("feed", CASCODE_AMPS)


def gate(g):
    """Irep bus to M3's gates: lines, landings, met1 bars, contacts and poly."""
    v = g.v
    lw, hb, hg, wf, lf = v["lw"], v["hb"], v["hg"], v["wf"], v["lf"]
    ybus = sum(g.bus["g"]) / 2
    lines = g.lines("g")
    finger_end = cut_ohms("mcon", 0.17, 0.17) + POLY_CONTACT + POLY_SQ * wf / (6 * lf)
    landing = cut_ohms("via1", lw - 0.06, hg - 0.12) + cut_ohms("via2", lw - 0.06, hg - 0.1)
    network = Network()
    for r in range(int(v["nrows"])):
        y0 = g.rowy(r)
        bars = {"bottom": y0 - wf / 2 - 0.16 - hg / 2, "top": y0 + wf / 2 + 0.16 + hg / 2}
        for side, ybar in bars.items():
            points = []
            for k, x in enumerate(lines):
                network.resistor(f"line{k}{side}{r}", f"bar{side}{r}at{k}", landing)
                points.append((x, f"bar{side}{r}at{k}"))
            for i in range(g.nfd):
                points.append((g.fx(g.xa, g.nfd, i), f"bar{side}{r}f{i}"))
                network.resistor(f"bar{side}{r}f{i}", f"finger{r}i{i}", finger_end)
            network.line("metal1", hg, points)
    for k, x in enumerate(lines):
        network.resistor("feed", f"top{k}", cut_ohms("via3", lw - 0.06, hb - 0.06))
        points = [(ybus, f"top{k}")]
        for r in range(int(v["nrows"])):
            y0 = g.rowy(r)
            points += [(y0 - wf / 2 - 0.16 - hg / 2, f"line{k}bottom{r}"), (y0 + wf / 2 + 0.16 + hg / 2, f"line{k}top{r}")]
        network.line("metal3", lw, points)
    for r in range(int(v["nrows"])):
        for i in range(g.nfd):
            network.sink(f"finger{r}i{i}", 1.0 / g.nfd)
    return network.series_ohms("feed", v["nrows"])


def replica_straps(g):
    """y ranges of the replica's straps about its row centre."""
    wf, hrs = g.v["wf"], g.v["hrs"]
    return {"irep": (-wf / 2 + 0.12, -wf / 2 + 0.12 + hrs), "vbias": (-hrs / 2, hrs / 2),
            "srep": (wf / 2 - 0.12 - hrs, wf / 2 - 0.12)}


def replica_stripes(g, network, strap, kind, stripe_js, amps):
    """Stripes of the units of one kind on one strap, each drawing amps."""
    y1, y2 = replica_straps(g)[strap]
    stripe = g.stripe_ohms((y1 + y2) / 2, y2 - y1)
    points = []
    for k, unit in enumerate(g.v["units"], start=1):
        if unit != kind:
            continue
        for j in stripe_js:
            name = f"{strap}u{k}j{j}"
            points.append((g.sx(g.unitx(k), 2, j), name))
            network.resistor(name, f"stripe{k}j{j}", stripe)
            network.sink(f"stripe{k}j{j}", amps)
    return points


def replica_feed(g):
    """Irep label at x = 0 on the bus to Mrc's drains."""
    v = g.v
    hb, hrs = v["hb"], v["hrs"]
    per_finger = REPLICA_AMPS / (2 * v["units"].count("C"))
    xi = sum(g.xi) / 2
    width = g.xi[1] - g.xi[0]
    y1, y2 = replica_straps(g)["irep"]
    yr0 = sn(g.bus["g"][1] + 1.2 + 4.26)
    network = Network()
    network.line("metal4", hb, [(0.0, "feed"), (xi, "riser4")])
    network.resistor("riser4", "riser3", cut_ohms("via3", width, hb - 0.6))
    network.resistor("riser3", "strapvia", SHEET["metal3"] * (yr0 + (y1 + y2) / 2 - sum(g.bus["g"]) / 2) / (width + 0.1))
    network.resistor("strapvia", "strapmid", cut_ohms("via2", width, hrs - 0.1))
    points = [(xi, "strapmid")] + replica_stripes(g, network, "irep", "C", [1], 2 * per_finger)
    network.line("metal2", hrs, points)
    return network.series_ohms("feed", REPLICA_AMPS)


def replica_strap(g):
    """Mrep's sources along the srep strap to the riser up to R_rep."""
    v = g.v
    hrs = v["hrs"]
    per_finger = REPLICA_AMPS / (2 * v["units"].count("R"))
    network = Network()
    network.resistor("feed", "riser", cut_ohms("via1", 0.9, 0.58))
    points = [(g.xu2 - 0.55, "riser")] + replica_stripes(g, network, "srep", "R", [0, 2], per_finger)
    network.line("metal2", hrs, points)
    return network.series_ohms("feed", REPLICA_AMPS)


def replica_middle(g):
    """Mrc's sources to Mrep's drains over the vbias strap."""
    v = g.v
    hrs = v["hrs"]
    network = Network()
    sources = replica_stripes(g, network, "vbias", "C", [0, 2], -REPLICA_AMPS / (2 * v["units"].count("C")))
    drains = replica_stripes(g, network, "vbias", "R", [1], 2 * REPLICA_AMPS / (2 * v["units"].count("R")))
    network.line("metal2", hrs, sources + drains)
    return network.series_ohms(sources[0][1], REPLICA_AMPS)


def rct_lead(g):
    """R_ct's low pad over the vbias strap to Cvb's top plate."""
    v = g.v
    hrs = v["hrs"]
    xv = sum(g.xv) / 2
    plate = g.xcvb + 0.73 + v["cas_w"] / 2 - 0.195          # Cvb's top-plate edge, flipped
    return (cut_ohms("via1", 1.0, hrs - 0.12)
            + SHEET["metal2"] * (g.xrct - xv) / hrs
            + cut_ohms("via2", 1.0, hrs - 0.1) + cut_ohms("via3", 1.0, hrs - 0.12)
            + SHEET["metal4"] * (xv - plate) / (hrs + 1.0))


def tank_return(g):
    """CT1's bottom plate through its strip and the sheet to the vss label."""
    v = g.v
    xstrip = g.mx2 + g.pw_ct / 2 - v["strip"] / 2
    plate = SHEET["metal3"] * g.ph_ct / (3 * g.pw_ct)
    strip = SHEET["metal3"] * (g.ymim1 + 0.5 - (g.ytop_ct - 0.5)) / v["strip"]
    sheet = SHEET["metal3"] * xstrip / g.ph_cas
    return plate + strip + sheet


def tank_lead(g):
    """o1 label along the bus, down the o line over R_t's head and through its via1 and via2."""
    v = g.v
    lw, hb, rt_l, rt_w = v["lw"], v["hb"], v["rt_l"], v["rt_w"]
    xh1, xh2 = -rt_l / 2 - 2.02, -rt_l / 2 + 0.025          # the gencell's head met1
    for x in g.lines("o"):
        x1, x2 = max(x - lw / 2, xh1) + 0.1, min(x + lw / 2, xh2) - 0.1
        if x2 - x1 >= 0.5:
            break
    else:
        raise AssertionError("no o line crosses R_t's head")
    return (SHEET["metal4"] * abs(x - g.xa) / hb + cut_ohms("via3", lw - 0.06, hb - 0.06)
            + cut_ohms("via2", x2 - x1, rt_w - 0.4) + cut_ohms("via1", x2 - x1, rt_w - 0.4))


def solved():
    g = Geometry(script())
    return {
        "rcasc_o": cascode(g, "o"),
        "rcasc_d": cascode(g, "d"),
        "rct_lead": rct_lead(g),
        "rrep_feed": replica_feed(g),
        "rcasc_gate": gate(g),
        "rrep_middle": replica_middle(g),
        "rrep_strap": replica_strap(g),
        "rtank_return": tank_return(g),
        "rtank_lead": tank_lead(g),
    }


def wiring_params():
    return wiring.spice_numbers(WIRING)


# -----------------------------------------------------------------------------
# The drawn cell
# -----------------------------------------------------------------------------
def test_devices_match_the_schematic():
    v = script()
    text = SCHEMATIC.read_text()

    def width(name):
        found = re.search(rf"name={name} L=([0-9.]+) W=([0-9.]+) nf=\d+ mult=(\d+)", text)
        assert found, name
        assert float(found.group(1)) == v["lf"]
        return float(found.group(2)) * int(found.group(3))

    assert width("M3") == width("M4") == v["nf_side"] * v["wf"]
    assert width("Mrep") == 2 * v["units"].count("R") * v["wf"]
    assert width("Mrc") == 2 * v["units"].count("C") * v["wf"]
    assert re.search(rf"name=CT1 W={v['ct_w']:g} L={v['ct_w']:g} ", text)
    assert re.search(rf"name=Ccas W={v['cas_w']:g} L={v['cas_w']:g} MF={int(v['ncas'])} ", text)
    assert re.search(rf"name=Rct W=1.41 L={v['rct_l']:g} ", text)
    assert re.search(rf"name=Rrep W={v['rrep_w']:g} L={v['rrep_l']:g} ", text)
    assert re.search(rf"name=Rt W={v['rt_w']:g} L={v['rt_l']:g} ", text)


def test_wiring_file_holds_the_solved_values():
    params, figures = wiring_params(), solved()
    for name, ohms in figures.items():
        print(f"{name} = {ohms:.4f} ohm")
        assert params[name] == pytest.approx(ohms, rel=0.005, abs=0.001), name


def test_signal_wiring_small():
    figures = solved()
    assert figures["rcasc_o"] < 0.6
    assert figures["rcasc_d"] < 0.6
    assert figures["rtank_return"] < 0.3


def test_extracted_halves_match():
    netlist = ROOT / "build/extracted/lna_casc.spice"
    if not netlist.exists():
        pytest.fail("build/extracted/lna_casc.spice is missing: run signoff extract signoff/lna_casc.toml lna_casc")
    found = {}
    for a, b, farads in re.findall(r"(?m)^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)", netlist.read_text()):
        found[frozenset((a, b))] = found.get(frozenset((a, b)), 0.0) + float(farads)
    for other in ("vss", "irep", "vbias", "ct"):
        for left, right in (("o1", "o2"), ("d1", "d2")):
            c1 = found.get(frozenset((left, other)), 0.0)
            c2 = found.get(frozenset((right, other)), 0.0)
            assert c1 == pytest.approx(c2, rel=0.01, abs=1e-17), f"{left}/{right} to {other}"
    assert found[frozenset(("o1", "d1"))] == pytest.approx(found[frozenset(("o2", "d2"))], rel=0.01)


def test_replica_resistor_follows_the_pair_wiring():
    # res_generic_m1 at typical: 0.124 ohm/sq over W less 0.039 um (the kit's
    # combined models); 44 is the pair to replica current ratio that the bias
    # bench prints (44.0 to 45.0 over the corners)
    v = script()
    rrep = 0.124 * v["rrep_l"] / (v["rrep_w"] - 0.039)
    pair = wiring.pair_wiring(ROOT / "layout/lna_pair.tcl")
    source = (pair["s1"] + pair["s2"]) / 2
    assert rrep + wiring_params()["rrep_strap"] == pytest.approx(44 * source, rel=0.03)
