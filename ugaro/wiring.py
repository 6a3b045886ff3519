# =============================================================================
# wiring.py    Series resistance of drawn wiring from script geometry
# =============================================================================
"""Nodal solve of the wiring that the capacitance-only extraction leaves out.

A net's wiring is a resistor network from one feed node to many sinks, each
sink a finger's contact with its share of the current. The network is solved
once with the sinks drawing their currents, and the figure is the
power-equivalent series resistance, P / I^2, which is the one resistor that
dissipates the same as the network and drops the current-weighted mean of
the sinks' voltages.

Sheet and via resistances are the typical values of the kit's Magic
technology file (extract style ngspice), in ohm per square and ohm per cut;
via cut arrays follow that file's CIF rules (border, size and space).

``python -m ugaro.wiring`` prints the figures of the pair, R_ref, the switch,
the injector's well path and the assembled core's lines, and with the name of
an ESD cell (esd_pad or esd_ext) the zap paths of that cell.
"""

import functools
import re
import sys
from pathlib import Path

import numpy as np

SHEET = {"li": 12.8, "metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.029}

# -----------------------------------------------------------------------------
# Zap current over 150 ns
# -----------------------------------------------------------------------------
# Metal takes 0.25 A per um2 of cross-section, which heats met1 by about 170
# to 260 K if no heat leaves it. That is 31.25 times the DC average figure
# for met1 in the kit's tech LEF (2.8 mA/um at 0.35 um, Tj 90 C), and each
# cut is given the same multiple of its own DC figure there, in mA per cut.
# The LEF has no figure for licon, which takes mcon's, a cut of the same size.
ZAP_METAL = 0.25
ZAP_MULTIPLE = ZAP_METAL / (2.8e-3 / 0.35)
DC_CUT_MA = {"licon": 0.36, "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
ZAP_CUT = {via: ZAP_MULTIPLE * ma * 1e-3 for via, ma in DC_CUT_MA.items()}

# ohm per cut, then the CIF cut array's border, size and space in um
VIA = {
    "licon": (185.0, 0.0, 0.17, 0.17),
    "mcon": (9.3, 0.0, 0.17, 0.19),
    "via1": (4.5, 0.055, 0.15, 0.17),
    "via2": (3.41, 0.04, 0.20, 0.20),
    "via3": (3.41, 0.06, 0.20, 0.20),
    "via4": (0.38, 0.19, 0.80, 0.80),
}
# p+ and n+ licons and the n-well sheet of the same file; the table's licon
# is the n+ one
PDIFF_LICON = 585.0
NDIFF_LICON = VIA["licon"][0]
NWELL_SHEET = 950.0


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------
def cuts(via, width, height):
    """Number of cuts that Magic writes in a via rectangle of width x height um."""
    _, border, size, space = VIA[via]

    def across(length):
        return max(0, int(np.floor((length - 2 * border + space) / (size + space) + 1e-9)))

    return across(width) * across(height)


def via_ohms(via, width, height):
    count = cuts(via, width, height)
    if count == 0:
        raise ValueError(f"a {via} of {width} x {height} um holds no cut")
    return VIA[via][0] / count


def contact_ohms(length, ohms_per_cut):
    """A line of 0.17 um licons at 0.17 um spacing along a diffusion stripe."""
    count = int(np.floor((length + 0.17) / 0.34 + 1e-9))
    if count == 0:
        raise ValueError(f"a stripe of {length} um holds no licon")
    return ohms_per_cut / count


def strip_ohms(layers, length, width):
    """A straight strip of one or more stacked layers in parallel."""
    if length < 0 or width <= 0:
        raise ValueError(f"strip of {length} x {width} um")
    conductance = sum(width / (SHEET[layer] * length) for layer in layers) if length > 0 else float("inf")
    return 1.0 / conductance if conductance != float("inf") else 0.0


class Network:
    """Resistors between named nodes, one feed at 0 V and current sinks."""

    def __init__(self):
        self.index = {}
        self.resistors = []
        self.sinks = {}

    def node(self, name):
        if name not in self.index:
            self.index[name] = len(self.index)
        return name

    def resistor(self, a, b, ohms):
        if not ohms >= 0:
            raise ValueError(f"resistor {a}-{b} of {ohms} ohm")
        self.node(a)
        self.node(b)
        self.resistors.append((a, b, max(ohms, 1e-9)))

    def sink(self, name, amps):
        self.node(name)
        self.sinks[name] = self.sinks.get(name, 0.0) + amps

    def line(self, layers, width, points):
        """A straight strip of a layer, or stacked layers, through (position, node) points."""
        layers = [layers] if isinstance(layers, str) else layers
        points = sorted(points)
        for (x1, a), (x2, b) in zip(points, points[1:]):
            self.resistor(a, b, strip_ohms(layers, x2 - x1, width))

    def check_connected(self, feed):
        neighbours = {name: [] for name in self.index}
        for a, b, _ in self.resistors:
            neighbours[a].append(b)
            neighbours[b].append(a)
        seen, todo = {feed}, [feed]
        while todo:
            for other in neighbours[todo.pop()]:
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        if len(seen) < len(self.index):
            raise ValueError(f"{len(self.index) - len(seen)} nodes are not connected to the feed")

    def series_ohms(self, feed, total=None, ends=None):
        """Power-equivalent series resistance seen from the feed.

        ``total`` is the current that the figure is referred to; by default
        the sum of the sinks, which a network that also holds sources (a
        strap that carries current between two devices) must give instead.
        ``ends`` maps a sink to the node where the figure stops, for a sink
        that hangs from that node by one resistor of its own (a resistor
        head that the device's model already holds), which is then left out.
        """
        total = sum(self.sinks.values()) if total is None else total
        if total <= 0:
            raise ValueError("the network has no sink current")
        ends = ends or {}
        for sink, end in ends.items():
            attached = [{a, b} for a, b, _ in self.resistors if sink in (a, b)]
            if sink not in self.sinks or attached != [{sink, end}]:
                raise ValueError(f"sink {sink} does not hang from {end} by one resistor")
        voltage = self.voltages(feed)
        power = -sum(amps * voltage[ends.get(name, name)] for name, amps in self.sinks.items())
        return power / total ** 2

    def voltages(self, feed):
        """{node: volts} with the feed at 0 V and the sinks drawing their currents."""
        if feed not in self.index:
            raise ValueError(f"no feed node {feed}")
        self.check_connected(feed)
        size = len(self.index)
        conductance = np.zeros((size, size))
        for a, b, ohms in self.resistors:
            i, j = self.index[a], self.index[b]
            conductance[i, i] += 1 / ohms
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms
        current = np.zeros(size)
        for name, amps in self.sinks.items():
            current[self.index[name]] -= amps
        keep = [k for k in range(size) if k != self.index[feed]]
        voltage = np.zeros(size)
        voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
        return {name: voltage[k] for name, k in self.index.items()}


# -----------------------------------------------------------------------------
# Script variables
# -----------------------------------------------------------------------------
def script_variables(path, inline=False):
    """Plain numeric `set NAME VALUE` lines of a Magic Tcl script, and with
    ``inline`` also those after a semicolon on one line."""
    text = Path(path).read_text()
    pattern = r"(?m)(?:^|;)[ \t]*set (\w+)\s+(-?[0-9.]+)\s*(?=;|$)" if inline else r"(?m)^set (\w+)\s+(-?[0-9.]+)\s*(?:;|$)"
    found = dict(re.findall(pattern, text))
    if not found:
        raise ValueError(f"{path}: no numeric set lines")
    return {name: float(value) for name, value in found.items()}


def spice_params(path):
    """{name: text} of the `.param NAME = VALUE` lines of a SPICE file."""
    found = dict(re.findall(r"(?m)^\.param (\w+)\s*=\s*(\S+)", Path(path).read_text()))
    if not found:
        raise ValueError(f"{path}: no .param lines")
    return found


def spice_numbers(path):
    """The plain numeric `.param` values of a SPICE file, {name: float}."""
    return {name: float(value) for name, value in spice_params(path).items()
            if re.fullmatch(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?", value)}


def need(variables, *names):
    missing = [name for name in names if name not in variables]
    if missing:
        raise ValueError(f"script has no {', '.join(missing)}")
    return [variables[name] for name in names]


def snap(value):
    return round(value * 200.0) / 200.0


# -----------------------------------------------------------------------------
# lna_pair: source, drain and gate wiring of each side
# -----------------------------------------------------------------------------
def pair_geometry(variables):
    """The floorplan of layout/lna_pair.tcl, recomputed from its set lines."""
    wf, nf_side, nrows, hg, hs, gs, ht, tgap, dgap, ndum, ngroups, lw, hb, sb, bgap = need(
        variables, "wf", "nf_side", "nrows", "hg", "hs", "gs", "ht", "tgap", "dgap", "ndum",
        "ngroups", "lw", "hb", "sb", "bgap")
    nrows, nf_side, ndum, ngroups = int(nrows), int(nf_side), int(ndum), int(ngroups)
    pitch = 0.48
    nfd = nf_side // nrows
    if 2 * hs + gs > wf - 0.12:
        hs = np.floor((wf - 0.12 - gs) / 2.0 * 200.0) / 200.0

    def devw(n):
        return (n - 1) * pitch + 0.77

    rowpitch = snap(wf + 0.32 + 2 * hg + 2 * tgap + ht)
    rowy = [(r - (nrows - 1) / 2.0) * rowpitch for r in range(nrows)]
    wdev, wdum = devw(nfd), devw(ndum)
    xa = snap(-(wdum / 2.0 + dgap + wdev / 2.0))
    xspan1 = snap(xa - wdev / 2.0)
    ybot = snap(rowy[0] - rowpitch / 2.0)
    ytop = snap(rowy[-1] + rowpitch / 2.0)
    return {
        "wf": wf, "nfd": nfd, "nrows": nrows, "pitch": pitch, "hg": hg, "hs": hs, "gs": gs,
        "lw": lw, "hb": hb, "sb": sb, "bgap": bgap, "ngroups": ngroups, "rowy": rowy,
        "xa": xa, "xb": -xa, "wdev": wdev, "xspan1": xspan1, "xspan2": -xspan1,
        "yringlo": ybot - ht / 2.0, "yringhi": ytop + ht / 2.0,
        "stack": variables.get("bus_metal5", 0.0) > 0, "feed": variables.get("feed_middle", 0.0),
    }


def bus_slots(path):
    """{net: slot} of the `set busy(NET) [bus_below K]` lines; above the array as -1 - K."""
    found = re.findall(r"(?m)^set busy\((\w+)\)\s+\[bus_(below|above) (\d+)\]", Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no bus lines")
    return {net: int(k) if where == "below" else -1 - int(k) for net, where, k in found}


def pair_lines(geometry):
    pattern = ["g1", "s1", "d1", "d2", "s2", "g2"]
    count = 6 * geometry["ngroups"]
    pitch = (geometry["xspan2"] - geometry["xspan1"]) / count
    return [(pattern[n % 6], snap((n - (count - 1) / 2.0) * pitch)) for n in range(count)]


def pair_net_ohms(variables, slots, net, current=4e-3):
    """Series resistance of one pair net (s1, s2, d1, d2, g1 or g2) from its feed."""
    geometry = pair_geometry(variables)
    side = int(net[1])
    kind = net[0]
    rowy, lw, hb = geometry["rowy"], geometry["lw"], geometry["hb"]
    network = Network()

    # bus, below the array for s and g, above it for d
    if net not in slots:
        raise ValueError(f"no bus for {net}")
    k = slots[net]
    if k < 0:
        bus_bottom = geometry["yringhi"] + geometry["bgap"] + (-1 - k) * (hb + geometry["sb"])
    else:
        bus_bottom = geometry["yringlo"] - geometry["bgap"] - k * (hb + geometry["sb"]) - hb
    bus_centre = bus_bottom + hb / 2.0
    layers = ["metal4", "metal5"] if geometry["stack"] else ["metal4"]
    lines = [x for name, x in pair_lines(geometry) if name == net]
    if geometry["feed"] > 0:
        feed_x = variables.get(f"feed_{net}", 0.0)
    else:
        feed_x = geometry["xspan1"] + 2.0 if side == 1 else geometry["xspan2"] - 2.0
    network.line(layers, hb, [(feed_x, "feed")] + [(x, f"bus{x}") for x in lines])

    # gencells of this side: left in even rows for side 1, right in odd rows
    cells = []
    for r, y0 in enumerate(rowy):
        left_side = 1 if r % 2 == 0 else 2
        cx = geometry["xa"] if left_side == side else geometry["xb"]
        cells.append((r, y0, cx))
    per_cell = current / len(cells)

    for x in lines:
        # via3 from the line onto the bus
        network.resistor(f"bus{x}", f"line{x}@bus", via_ohms("via3", lw - 0.06, hb - 0.06))
        points = [(bus_centre, f"line{x}@bus")]
        for r, y0, cx in cells:
            if landing_width(geometry, x, cx, kind) is not None:
                points.append((y0 + strap_centre(geometry, r, net), f"line{x}@r{r}"))
        network.line(["metal3"], lw, points)

    for r, y0, cx in cells:
        landing = [(x, landing_width(geometry, x, cx, kind)) for x in lines]
        landing = [(x, width) for x, width in landing if width is not None]
        if not landing:
            raise ValueError(f"no {net} line lands on row {r}")
        if kind == "g":
            add_gate_bars(network, geometry, r, cx, landing, net, per_cell)
        else:
            add_strap(network, geometry, r, cx, landing, net, per_cell)
    return network.series_ohms("feed")


def landing_width(geometry, x, cx, kind):
    """Width of the via where a line at x lands on the gencell at cx, or None."""
    lw = geometry["lw"]
    if kind == "g":
        half = ((geometry["nfd"] - 1) / 2.0) * geometry["pitch"] + 0.145
        inset = 0.06
    else:
        half = geometry["wdev"] / 2.0
        inset = 0.05
    width = min(x + lw / 2.0 - 0.03, cx + half - inset) - max(x - lw / 2.0 + 0.03, cx - half + inset)
    return width if width >= 0.28 else None


def strap_centre(geometry, r, net):
    """Y of the strap or gate bar that net's lines land on, about the row centre."""
    hs, gs = geometry["hs"], geometry["gs"]
    if net[0] == "g":
        return 0.0
    lower = f"s{net[1]}" if r % 2 == 0 else f"d{net[1]}"
    return -(gs / 2.0 + hs / 2.0) if net == lower else gs / 2.0 + hs / 2.0


def add_strap(network, geometry, r, cx, landing, net, amps):
    """Met2 S/D strap with a via1 stack at every stripe of this net."""
    nfd, pitch, hs, lw, wdev = (geometry[key] for key in ("nfd", "pitch", "hs", "lw", "wdev"))
    left = cx < 0
    points = []
    stripes = []
    for j in range(nfd + 1):
        x = cx + (j - nfd / 2.0) * pitch
        source = (j % 2 == 0) if left else ((nfd - j) % 2 == 0)
        if (net[0] == "s") == source:
            stripes.append(x)
    # the gencell's own stripe: licons to the diffusion and mcons to met1
    stripe = contact_ohms(geometry["wf"] - 0.12, NDIFF_LICON) + via_ohms("mcon", 0.17, geometry["wf"] - 0.12)
    for x in stripes:
        name = f"r{r}x{x:.3f}"
        points.append((x, name))
        network.resistor(name, f"{name}dev", via_ohms("via1", 0.26, hs - 0.12) + stripe)
        network.sink(f"{name}dev", amps / len(stripes))
    for x, width in landing:
        name = f"r{r}land{x}"
        points.append((x, name))
        network.resistor(name, f"line{x}@r{r}", via_ohms("via2", width, hs - 0.10))
    network.line(["metal2"], hs, points)


def add_gate_bars(network, geometry, r, cx, landing, net, amps):
    """Two met1 gate bars, an mcon over every finger, met2 patches under the line."""
    nfd, pitch, hg, lw = (geometry[key] for key in ("nfd", "pitch", "hg", "lw"))
    for end in ("lo", "hi"):
        points = []
        for i in range(nfd):
            x = cx + (i - (nfd - 1) / 2.0) * pitch
            name = f"r{r}{end}f{i}"
            points.append((x, name))
            network.resistor(name, f"{name}poly", via_ohms("mcon", 0.17, 0.17))
            network.sink(f"{name}poly", amps / (2 * nfd))
        for x, width in landing:
            name = f"r{r}{end}land{x}"
            points.append((x, name))
            # via1 and via2 stacked on a met2 patch of the landing's width
            stack = via_ohms("via1", width, hg - 0.12) + via_ohms("via2", width, hg - 0.10)
            network.resistor(name, f"line{x}@r{r}", stack)
        network.line(["metal1"], hg, points)


@functools.lru_cache(maxsize=8)
def pair_wiring(path):
    """{net: ohms} for the six nets of the pair from layout/lna_pair.tcl."""
    variables, slots = script_variables(path), bus_slots(path)
    return {net: pair_net_ohms(variables, slots, net) for net in ("s1", "s2", "d1", "d2", "g1", "g2")}


# -----------------------------------------------------------------------------
# ref_trim: the R_ref legs' feed and return
# -----------------------------------------------------------------------------
def leg_positions(path):
    found = re.search(r"(?m)^set legs\s+\{([^}]*)\}", Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no legs line")
    return [float(x) for x in found.group(1).split()]


def rref_wiring(path):
    """(p2 side, vss side) series ohms of the four R_ref legs in layout/ref_trim.tcl.

    Each side is the network of rref_network, the one that the zap check
    loads, solved for one ampere from its pin to the heads' met1. The
    resistor model's own end resistance covers the heads' contacts, so the
    figure stops where each head's via1 lands.
    """
    found = []
    for end in ("p2", "vss"):
        network = rref_network(path, end, 1.0)
        heads = {sink: sink[:-len("poly")] + "m1" for sink in network.sinks}
        found.append(network.series_ohms(end, ends=heads))
    return tuple(found)


# -----------------------------------------------------------------------------
# ref_trim: the trim units' wires
# -----------------------------------------------------------------------------
def schematic_devices(path):
    """{instance name: {attribute: text}} of the symbols in an xschem schematic."""
    found = {}
    for attributes in re.findall(r"(?m)^C \{[^}]*\} [-0-9. ]+\{(name=[^}]*)\}", Path(path).read_text()):
        values = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", attributes))
        found[values["name"]] = values
    if not found:
        raise ValueError(f"{path}: no symbols")
    return found


def unit_wire_ohms(path):
    """Metal4 resistance of the longest trim wire in layout/ref_trim.tcl.

    The wire runs from the top row of units to the heads of the lower
    resistor row, at the place pitch and rows that the script derives from
    its set lines.
    """
    variables = script_variables(path)
    cbase, unit, rk_l = need(variables, "cbase", "unit", "rk_l")
    pitch = snap(max(max(cbase, unit) + 7.2, 13.4))
    edge = snap(2.5 * pitch + unit / 2.0 + 0.8)
    yjog = -edge - 2.3 - 6.0 - 1.9
    half = rk_l / 2.0 + 2.645
    lower = snap(snap(yjog - 1.4 - half) - 2.0 * half - 2.0)
    head = snap(lower + rk_l / 2.0 + 1.0)
    return strip_ohms(["metal4"], 1.5 * pitch - head, 0.8)


# -----------------------------------------------------------------------------
# Drawn pieces and the current each one carries
# -----------------------------------------------------------------------------
# metal thickness in um, from the kit's Magic technology file
THICKNESS = {"li": 0.1, "metal1": 0.36, "metal2": 0.36, "metal3": 0.845, "metal4": 0.845, "metal5": 1.26}


def cut_centres(via, start, end):
    """Centres of the cuts that Magic writes in a via rectangle from start to end, along one axis."""
    _, border, size, space = VIA[via]
    count = cuts(via, end - start, size + 2 * border)
    middle = (start + end) / 2.0
    return [middle + (k - (count - 1) / 2.0) * (size + space) for k in range(count)]


class PathNetwork(Network):
    """A Network whose resistors are drawn pieces: strips of one layer, cut
    arrays, and lumped sub-networks whose pieces scale with their current."""

    def __init__(self):
        super().__init__()
        self.pieces = []

    def strip(self, a, b, layer, length, width, what):
        self.resistor(a, b, strip_ohms([layer], length, width))
        self.pieces.append((what, [(layer, width * THICKNESS[layer], 1.0)]))

    def via(self, a, b, kind, count, what):
        if count < 1:
            raise ValueError(f"{what}: a {kind} with no cut")
        self.resistor(a, b, VIA[kind][0] / count)
        self.pieces.append((what, [(kind, count, 1.0)]))

    def tie(self, a, b):
        """Two names of one point, such as a label on its bar."""
        self.resistor(a, b, 0.0)
        self.pieces.append(("tie", []))

    def lumped(self, a, b, ohms, loads, what):
        """A sub-network as one resistor; loads are (kind, size, amps per amp through it)."""
        self.resistor(a, b, ohms)
        self.pieces.append((what, loads))

    def line(self, layers, width, points, what="line"):
        layers = [layers] if isinstance(layers, str) else layers
        if len(layers) != 1:
            raise ValueError("a PathNetwork strip is one layer")
        points = sorted(points)
        for (x1, a), (x2, b) in zip(points, points[1:]):
            self.strip(a, b, layers[0], x2 - x1, width, what)

    def loads(self, feed):
        """(what, kind, size, amps) of every drawn piece, size in um2 of section or in cuts."""
        voltage = self.voltages(feed)
        found = []
        for (a, b, ohms), (what, parts) in zip(self.resistors, self.pieces):
            amps = abs(voltage[a] - voltage[b]) / ohms
            found.extend((what, kind, size, amps * share) for kind, size, share in parts)
        return found


def zap_limit(kind, size):
    """Current that a piece may carry for 150 ns: size is um2 of section, or cuts."""
    return ZAP_CUT[kind] * size if kind in ZAP_CUT else ZAP_METAL * size


# -----------------------------------------------------------------------------
# dicke_sw: each switch from its end's label to its fingers and back to vss
# -----------------------------------------------------------------------------
def switch_geometry(path):
    """The floorplan of layout/dicke_sw.tcl, recomputed from its set lines."""
    v = script_variables(path, inline=True)
    units, rows, gl, sd, wf, rp, tg, gx1, gy1, wv, wp, sl = need(
        v, "SW_UNITS", "SW_ROWS", "GL", "SD", "WF", "RP", "TG", "GX1", "GY1", "WV", "WP", "SL")
    units, rows = int(units), int(rows)
    pitch = gl + sd
    per_row = 2 * units // rows
    xd = 2 * per_row * pitch + sd
    taprow = (rows + 1) // 2
    rowy = [r * rp + (tg if r >= taprow else 0.0) for r in range(rows)]
    ytop = rowy[-1] + wf
    gy2 = ytop + 1.4
    lines_p = 2 * int(xd / (2 * (wv + wp + 2 * sl)))
    wp = np.floor(100 * (xd - (lines_p + 1) * wv - 2 * lines_p * sl) / lines_p) / 100
    lines, x = [], 0.0
    for i in range(lines_p):
        lines.append(("vss", x, x + wv))
        x += wv + sl
        lines.append(("p2" if i % 2 else "p1", x, x + wp))
        x += wp + sl
    lines.append(("vss", x, x + wv))
    xl2 = x + wv
    bar_p2 = (gy1 - 6.0, gy1 - 0.6)
    bar_p1 = (gy2 + 0.6, gy2 + 6.0)
    bar_vss_low = (bar_p2[0] - 6.6, bar_p2[0] - 1.6)
    bar_vss = (bar_p1[1] + 1.6, bar_p1[1] + 6.6)

    def unit_type(row, u):
        return ("BAAB" if row % 2 else "ABBA")[u % 4]

    return {
        "units": units, "rows": rows, "pitch": pitch, "sd": sd, "wf": wf, "per_row": per_row,
        "xd": xd, "rowy": rowy, "ytop": ytop, "gx1": gx1, "gx2": xd + 1.2, "lines": lines, "xl2": xl2,
        "wv": wv, "wp": wp, "bar_p1": bar_p1, "bar_p2": bar_p2, "bar_vss": bar_vss,
        "bar_vss_low": bar_vss_low, "unit_type": unit_type,
    }


def strap_band(net):
    """The met2 strap of each net, bottom and top about the row's diffusion bottom."""
    bands = {"p2": (-0.30, 1.50), "vss": (1.75, 3.25), "p1": (3.50, 5.30)}
    if net not in bands:
        raise ValueError(f"dicke_sw has no {net} strap")
    return bands[net]


@functools.lru_cache(maxsize=16)
def column_model(wf, via_low, via_high):
    """One S/D column of the switch array, diffusion to its via1 over the strap.

    The licons take equal shares of the column's current from the diffusion;
    li and met1 run the column's length, and the via1 cuts lie between
    via_low and via_high above the diffusion's bottom edge. Returns the
    column's power-equivalent resistance and its pieces' amps per amp.
    """
    network = PathNetwork()
    licons = cut_centres("licon", 0.10, wf - 0.10)
    mcons = cut_centres("mcon", 0.10, wf - 0.10)
    vias = cut_centres("via1", via_low, via_high)
    li = [(y, f"li{k}") for k, y in enumerate(licons)] + [(y, f"lim{k}") for k, y in enumerate(mcons)]
    met1 = [(y, f"m1m{k}") for k, y in enumerate(mcons)] + [(y, f"m1v{k}") for k, y in enumerate(vias)]
    network.line("li", 0.17, li, "column li")
    network.line("metal1", 0.26, met1, "column met1")
    for k, y in enumerate(licons):
        network.via(f"diff{k}", f"li{k}", "licon", 1, "column licon")
        network.sink(f"diff{k}", 1.0 / len(licons))
    for k, y in enumerate(mcons):
        network.via(f"lim{k}", f"m1m{k}", "mcon", 1, "column mcon")
    for k, y in enumerate(vias):
        network.via(f"m1v{k}", "strap", "via1", 1, "column via1")
    worst = {}
    for _, kind, size, amps in network.loads("strap"):
        worst[kind, size] = max(worst.get((kind, size), 0.0), amps)
    return network.series_ohms("strap"), tuple((kind, size, amps) for (kind, size), amps in worst.items())


def switch_network(path, net, per_finger):
    """PathNetwork of one end of dicke_sw: the p1 or p2 drains, or the vss sources.

    per_finger maps the unit type, A (M_ant) or B (M_ref), to the current of
    each of its fingers; the feed is the net's label.
    """
    g = switch_geometry(path)
    network = PathNetwork()
    pitch, sd, wf = g["pitch"], g["sd"], g["wf"]
    band = strap_band(net)
    strap_h = band[1] - band[0]
    own = [(x1, x2) for name, x1, x2 in g["lines"] if name == net]
    if not own:
        raise ValueError(f"dicke_sw has no {net} line")

    for r, yb in enumerate(g["rowy"]):
        points = []
        for k in range(2 * g["per_row"] + 1):
            x = k * pitch + sd / 2.0
            if net == "vss":
                if k % 2:
                    continue
                amps = sum(per_finger.get(g["unit_type"](r, u), 0.0)
                           for u in (k // 2 - 1, k // 2) if 0 <= u < g["per_row"])
                via = (1.85, 3.15)
            else:
                if k % 2 == 0:
                    continue
                kind = g["unit_type"](r, (k - 1) // 2)
                if (kind == "A") != (net == "p1"):
                    continue
                amps = 2 * per_finger.get(kind, 0.0)
                via = (3.60, 4.86) if kind == "A" else (0.14, 1.40)
            if amps <= 0:
                continue
            node = f"r{r}c{k}"
            points.append((x, node))
            ohms, loads = column_model(wf, *via)
            network.lumped(node, f"{node}dev", ohms, list(loads), f"{net} column")
            network.sink(f"{node}dev", amps)
        for x1, x2 in own:
            points.append(((x1 + x2) / 2.0, f"r{r}s{x1:.2f}"))
        network.line("metal2", strap_h, points, f"{net} strap")

    # each crossing of a line over a strap of its own net
    for x1, x2 in own:
        width = x2 - x1
        for r in range(g["rows"]):
            strap, line = f"r{r}s{x1:.2f}", f"L{x1:.2f}r{r}"
            if net == "vss":
                network.via(strap, f"{line}m3", "via2", cuts("via2", width - 0.06, strap_h - 0.10), "vss via2")
            else:
                pad = f"{line}pad"
                network.via(strap, pad, "via2", cuts("via2", width - 0.06, strap_h - 0.10), f"{net} via2")
                network.via(pad, f"{line}m4", "via3", cuts("via3", width - 0.02, strap_h - 0.10), f"{net} via3")
                network.via(f"{line}m4", f"{line}m5", "via4", cuts("via4", width - 0.40, strap_h - 0.10), f"{net} via4")

    if net == "vss":
        add_vss_return(network, g, own)
        return network
    add_p_bar(network, g, net, own)
    return network


def add_p_bar(network, g, net, own):
    """The met4 and met5 lines of a p net into its bar, and the bar to the label."""
    band = strap_band(net)
    bar = g["bar_p1"] if net == "p1" else g["bar_p2"]
    bar_h = bar[1] - bar[0]
    edge = bar[0] if net == "p1" else bar[1]
    for x1, x2 in own:
        ys = [yb + (band[0] + band[1]) / 2.0 for yb in g["rowy"]]
        for layer in ("metal4", "metal5"):
            suffix = "m4" if layer == "metal4" else "m5"
            points = [(y, f"L{x1:.2f}r{r}{suffix}") for r, y in enumerate(ys)]
            points.append((edge, f"L{x1:.2f}end{suffix}"))
            network.line(layer, x2 - x1, points, f"{net} line {layer}")
            network.strip(f"L{x1:.2f}end{suffix}", f"{net}bar{suffix}@{(x1 + x2) / 2.0:.3f}", layer,
                          bar_h / 2.0, x2 - x1, f"{net} line {layer}")
    columns = cut_centres("via4", 0.2, g["xl2"] - 0.2)
    rows = len(cut_centres("via4", bar[0] + 0.2, bar[1] - 0.2))
    label = g["xl2"] / 2.0
    xs = sorted(set([round(x, 3) for x in columns] + [round((x1 + x2) / 2.0, 3) for x1, x2 in own] + [round(label, 3)]))
    for suffix, layer in (("m4", "metal4"), ("m5", "metal5")):
        network.line(layer, bar_h, [(x, f"{net}bar{suffix}@{x:.3f}") for x in xs], f"{net} bar {layer}")
    for x in columns:
        network.via(f"{net}barm4@{x:.3f}", f"{net}barm5@{x:.3f}", "via4", rows, f"{net} bar via4")
    network.tie(f"{net}barm5@{round(label, 3):.3f}", net)


def add_vss_return(network, g, own):
    """vss lines up to the plate and bar under the label, down to the lower bar.

    The lines' stacks down to the guard ring and the tap strip are left out.
    At one height the lines differ by under 8 mV per ampere, so the ring's
    met1 between them carries little.
    """
    wv = g["wv"]
    band = strap_band("vss")
    top_y = (g["bar_vss"][0] + g["bar_vss"][1]) / 2.0
    top_h = g["bar_vss"][1] - g["bar_vss"][0]
    low_y = (g["bar_vss_low"][0] + g["bar_vss_low"][1]) / 2.0
    low_h = g["bar_vss_low"][1] - g["bar_vss_low"][0]
    plate_top, plate_low = g["ytop"] + 1.0, -1.0
    centres = [(x1 + x2) / 2.0 for x1, x2 in own]
    # each line's share of the plates, between the midpoints to its neighbours
    bounds = [g["gx1"]] + [(a + b) / 2.0 for a, b in zip(centres, centres[1:])] + [g["xl2"]]
    for n, ((x1, x2), centre) in enumerate(zip(own, centres)):
        ys = [(yb + (band[0] + band[1]) / 2.0, f"L{x1:.2f}r{r}m3") for r, yb in enumerate(g["rowy"])]
        ys += [(plate_top, f"L{x1:.2f}topm3"), (plate_low, f"L{x1:.2f}lowm3")]
        network.line("metal3", wv, ys, "vss line")
        share = bounds[n + 1] - bounds[n]
        network.strip(f"L{x1:.2f}topm3", f"vsstopm3@{centre:.3f}", "metal3", top_y - plate_top, share, "vss plate")
        network.strip(f"L{x1:.2f}lowm3", f"vsslowm3@{centre:.3f}", "metal3", plate_low - low_y, share, "vss plate")
    network.line("metal3", low_h, [(x, f"vsslowm3@{x:.3f}") for x in centres], "vss lower bar")

    # the bar under the label: met3, via3, met4, via4, met5 from GX1 to XL2 + 0.4
    x1, x2 = g["gx1"], g["xl2"] + 0.4
    y1, y2 = g["bar_vss"]
    via4 = cut_centres("via4", x1 + 0.2, x2 - 0.2)
    via4_rows = len(cut_centres("via4", y1 + 0.2, y2 - 0.2))
    via3 = cut_centres("via3", x1 + 0.1, x2 - 0.1)
    via3_rows = len(cut_centres("via3", y1 + 0.1, y2 - 0.1))
    label = g["xl2"] / 2.0
    xs = sorted(set(round(x, 3) for x in via4 + centres + [label]))
    for suffix, layer in (("m3", "metal3"), ("m4", "metal4"), ("m5", "metal5")):
        network.line(layer, top_h, [(x, f"vsstop{suffix}@{x:.3f}") for x in xs], f"vss bar {layer}")
    for x in via4:
        network.via(f"vsstopm4@{x:.3f}", f"vsstopm5@{x:.3f}", "via4", via4_rows, "vss bar via4")
    nearest = {}
    for x in via3:
        key = min(xs, key=lambda node: abs(node - x))
        nearest[key] = nearest.get(key, 0) + via3_rows
    for x, count in nearest.items():
        network.via(f"vsstopm3@{x:.3f}", f"vsstopm4@{x:.3f}", "via3", count, "vss bar via3")
    network.tie(f"vsstopm5@{round(label, 3):.3f}", "vss")


# -----------------------------------------------------------------------------
# dicke_sw: R_on's wiring, against what the kit's model already carries
# -----------------------------------------------------------------------------
# n+ diffusion in the kit's Magic technology file, ohm per square
DIFFUSION_SHEET = 120.0


def switch_wiring(path):
    """{p1, p2, vss_ant, vss_ref}: series ohms of each end of dicke_sw, one switch on."""
    g = switch_geometry(path)
    finger = 1.0 / (2 * g["units"])
    found = {}
    for name, net, kind in (("p1", "p1", "A"), ("p2", "p2", "B"), ("vss_ant", "vss", "A"), ("vss_ref", "vss", "B")):
        found[name] = switch_network(path, net, {kind: finger}).series_ohms(net)
    return found


def switch_access_ohms(path):
    """Drain and source diffusion from each contact's middle to the gate, all fingers of one switch."""
    g = switch_geometry(path)
    per_side = DIFFUSION_SHEET * (g["sd"] / 2.0) / g["wf"]
    return 2 * per_side / (2 * g["units"])


def nfet_diffusion_ohms(models, width, fingers):
    """rsh * (nrd + nrs) of one sky130_fd_pr__nfet_01v8 instance given no nrd or nrs.

    models is the kit's models_fet.spice; the subcircuit's own defaults of
    nrd, nrs and rsh are read from it, so an instance that leaves them out
    still gets them.
    """
    text = Path(models).read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    block = text[start:text.index(".ends", start)]
    nrd = re.search(r"nrd = \{([0-9.]+)/w\}", block)
    nrs = re.search(r"nrs = \{([0-9.]+)/w\}", block)
    rsh = re.search(r"swx_nrds = \{([0-9.]+)\*nf/w\+([0-9.]+)\}", block)
    if not (nrd and nrs and rsh) or "rsh = {swx_nrds}" not in block:
        raise ValueError(f"{models}: no nrd, nrs and rsh defaults in sky130_fd_pr__nfet_01v8")
    sheet = float(rsh.group(1)) * fingers / width + float(rsh.group(2))
    return sheet * (float(nrd.group(1)) + float(nrs.group(1))) / width


# -----------------------------------------------------------------------------
# ref_trim: the R_ref legs from the p2 pin and back to the vss label
# -----------------------------------------------------------------------------
# The head of each res_high_po_5p73 leg as the kit's generator draws it: eight
# 0.19 x 2.0 um licon slots onto the poly, li over them, a 16 x 6 mcon array
# and met1 5.69 um wide; the script adds the via1 to its bar.
HEAD = {"slots": 8, "slot_length": 2.0, "mcons": 96, "met1": 5.69}


def rref_network(path, end, amps):
    """PathNetwork from the p2 pin (end "p2") or the vss label (end "vss") to the
    poly of the four legs, each drawing a quarter of amps."""
    variables = script_variables(path)
    bar_h, feed_w = need(variables, "rbar_h", "rfeed_w")
    legs = leg_positions(path)
    network = PathNetwork()
    if end == "p2":
        network.strip("p2", "feed", "metal4", 2.165, feed_w, "p2 feed metal4")
        network.via("feed", "barm3@0.000", "via3", cuts("via3", feed_w - 0.4, bar_h - 0.2), "p2 feed via3")
        span, what = 16.3, "p2 bar"
    elif end == "vss":
        span, what = 18.2, "vss bar"
    else:
        raise ValueError(f"R_ref has no end {end}")
    via2 = cut_centres("via2", -span, span)
    rows = len(cut_centres("via2", 0.1, bar_h - 0.1))
    xs = sorted(set(round(x, 3) for x in via2 + legs + [0.0]))
    for suffix, layer in (("m2", "metal2"), ("m3", "metal3")):
        network.line(layer, bar_h, [(x, f"bar{suffix}@{x:.3f}") for x in xs], f"{what} {layer}")
    nearest = {}
    for x in via2:
        key = min(xs, key=lambda node: abs(node - x))
        nearest[key] = nearest.get(key, 0) + rows
    for x, count in nearest.items():
        network.via(f"barm3@{x:.3f}", f"barm2@{x:.3f}", "via2", count, f"{what} via2")
    if end == "vss":
        network.tie("barm3@0.000", "vss")
    for x in legs:
        leg = f"leg{x:.3f}"
        network.via(f"barm2@{round(x, 3):.3f}", f"{leg}m1", "via1", cuts("via1", 5.1, 1.3), f"{end} head via1")
        # the head as one resistor, its met1 taken to carry the leg's current and its li a slot's
        head = VIA["mcon"][0] / HEAD["mcons"] + VIA["licon"][0] / HEAD["slots"]
        slot = 1.0 / HEAD["slots"]
        network.lumped(f"{leg}m1", f"{leg}poly", head, [
            ("metal1", HEAD["met1"] * THICKNESS["metal1"], 1.0),
            ("mcon", HEAD["mcons"], 1.0),
            ("li", 2 * HEAD["slot_length"] * THICKNESS["li"], slot),
            ("licon", HEAD["slots"], 1.0)], f"{end} head")
        network.sink(f"{leg}poly", amps / len(legs))
    return network



# -----------------------------------------------------------------------------
# noise_inj: a positive zap from p2 through the hot drain, its well and ring
# -----------------------------------------------------------------------------
WELL_GRID = 0.2


def injector_geometry(path):
    """The steering block of layout/noise_inj.tcl about its gencell's box origin."""
    v = script_variables(path)
    text = Path(path).read_text()
    steer = re.search(r"(?m)^set steer\s+\{(\w+) ([0-9.]+) ([0-9.]+) (\d+) (\w+) ([0-9.]+) ([0-9.]+) (\d+)\}", text)
    if not steer:
        raise ValueError(f"{path}: no steer line")
    w1, l1, f1 = float(steer.group(2)), float(steer.group(3)), int(steer.group(4))
    f2 = int(steer.group(8))
    ndum, nwgap, wnw, wellsp, wvr, psgap, wpr, rsgap, wexit = need(
        v, "ndum", "nwgap", "wnw", "wellsp", "wvr", "psgap", "wpr", "rsgap", "wexit")
    if l1 != 0.15:
        raise ValueError("the steering gencell's pitches hold for L = 0.15 only")
    ndum = int(ndum)
    g = {"wst": w1 / f1, "nf": 2 * ndum + f1 + f2, "wnw": wnw, "wexit": wexit}
    g["bw"] = (g["nf"] - 1) * 0.48 + 0.77 + 0.36
    first = ndum + f2 + 1
    g["drains"] = [0.325 + 0.48 * j for j in range(first, first + f1 - 1, 2)]
    g["ydiff"] = (0.5, 0.5 + g["wst"])
    g["ring"] = (-nwgap - wnw, -0.45 - nwgap - wnw, g["bw"] + nwgap + wnw, g["wst"] + 1.45 + nwgap + wnw)
    g["yds"] = (0.5 + g["wst"] / 2.0 + 0.25, 0.5 + g["wst"] - 0.4)
    g["ycut"] = 0.5 + 0.35 + 0.36 * round((g["wst"] / 2.0 - 0.35) / 0.36)
    ynw2 = g["ring"][3]
    ypr2 = ynw2 + 0.2 + wellsp + wvr + 0.2 + 0.2 + psgap + wpr
    g["yrs"] = ypr2 + rsgap
    return g


def ring_pieces(g):
    """(x1, y1, x2, y2) of the four taps of the nw ring: bottom, top, west, east."""
    x1, y1, x2, y2 = g["ring"]
    w = g["wnw"]
    return [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)]


def ring_contacts(g):
    """licons and mcons in each piece of the nw ring, as the script's tap strips draw them."""
    found = []
    for x1, y1, x2, y2 in ring_pieces(g):
        length = max(x2 - x1, y2 - y1) - 0.24
        found.append((cuts("licon", length, 0.17), cuts("mcon", length, 0.17)))
    return found


def drain_contact_ohms(g):
    """Rs's head to the hot drain's diffusion: the via1 at the head, the met2
    exit and strap, and per drain stripe its via1, met1, mcons and p+ licons."""
    column = g["wst"] - 0.12
    yds1, yds2 = g["yds"]
    # met1 and mcons above the cut edge only; the licons below it reach
    # them through the li stripe, a line fed evenly along its length
    lower = g["ycut"] - g["ydiff"][0]
    share = lower / g["wst"]
    li = share ** 2 * SHEET["li"] / 0.17 * lower / 3.0
    stripe = (VIA["via1"][0] / cuts("via1", 0.26, yds2 - yds1 - 0.12)
              + SHEET["metal1"] * (g["wst"] - lower) / 0.23 / 3.0
              + VIA["mcon"][0] / cuts("mcon", 0.17, g["ydiff"][1] - g["ycut"] - 0.1 - 0.06)
              + li
              + PDIFF_LICON / cuts("licon", 0.17, column))
    head = VIA["via1"][0] / cuts("via1", g["wexit"] - 0.04, 1.1)
    exit = SHEET["metal2"] * ((g["yrs"] + 0.85) - (yds1 + yds2) / 2.0) / g["wexit"]
    return head + exit + stripe / len(g["drains"])


def well_network(g, contacts=True):
    """The n-well inside the nw ring as a grid of sheet squares, fed from the
    hot drain's junction footprint and drained by the ring's contacts into
    its met1, whose west side carries the nw pin. With contacts False the
    ring is one node at the well's edge."""
    h = WELL_GRID
    x1, y1, x2, y2 = g["ring"]
    w = g["wnw"]
    ix = int(round((x2 - x1 - 2 * w) / h))
    iy = int(round((y2 - y1 - 2 * w) / h))
    network = Network()
    for i in range(ix):
        for j in range(iy):
            if i + 1 < ix:
                network.resistor(f"w{i},{j}", f"w{i + 1},{j}", NWELL_SHEET)
            if j + 1 < iy:
                network.resistor(f"w{i},{j}", f"w{i},{j + 1}", NWELL_SHEET)
    # each edge cell to the ring beside it: half a square of well, then the
    # cell's share of the piece's contacts, then the ring's met1
    pieces = ring_pieces(g)
    counts = ring_contacts(g)
    edges = []
    for i in range(ix):
        edges.append((f"w{i},0", 0, i))
        edges.append((f"w{i},{iy - 1}", 1, i))
    for j in range(iy):
        edges.append((f"w0,{j}", 2, j))
        edges.append((f"w{ix - 1},{j}", 3, j))
    for cell, piece, k in edges:
        px1, py1, px2, py2 = pieces[piece]
        length = max(px2 - px1, py2 - py1)
        licons, mcons = counts[piece]
        share = h / length
        ring = f"r{piece},{k}" if contacts else "nw"
        ohms = NWELL_SHEET / 2.0
        if contacts:
            ohms += NDIFF_LICON / (licons * share) + VIA["mcon"][0] / (mcons * share)
        network.resistor(cell, ring, ohms)
    if contacts:
        # ring met1 along each piece, the pieces joined at the corners, the
        # west piece the pin
        for piece, count in ((0, ix), (1, ix), (2, iy), (3, iy)):
            for k in range(count - 1):
                network.resistor(f"r{piece},{k}", f"r{piece},{k + 1}", SHEET["metal1"] * h / w)
        for k in range(iy):
            network.resistor(f"r2,{k}", "nw", 0.0)
        corner = SHEET["metal1"] * 1.5 * h / w
        network.resistor("r0,0", "nw", corner)
        network.resistor("r1,0", "nw", corner)
        network.resistor(f"r0,{ix - 1}", f"r3,0", corner)
        network.resistor(f"r1,{ix - 1}", f"r3,{iy - 1}", corner)
    # the junction: every cell under a drain stripe's diffusion
    under = []
    for i in range(ix):
        x = x1 + w + (i + 0.5) * h
        for j in range(iy):
            y = y1 + w + (j + 0.5) * h
            if g["ydiff"][0] <= y <= g["ydiff"][1] and any(abs(x - d) <= 0.165 + h / 2 for d in g["drains"]):
                under.append(f"w{i},{j}")
    if not under:
        raise ValueError("no well cell under the hot drain")
    for cell in under:
        network.sink(cell, 1.0 / len(under))
    return network


def injector_well(path):
    """{drain, well, ring, total}: ohms of the zap path from Rs's head through
    the hot drain's contacts, the n-well and the nw ring's contacts to the
    nw pin, the devices' own junction and diffusion left out."""
    g = injector_geometry(path)
    drain = drain_contact_ohms(g)
    well = well_network(g, contacts=False).series_ohms("nw")
    both = well_network(g, contacts=True).series_ohms("nw")
    return {"drain": drain, "well": well, "ring": both - well, "total": drain + both}


# -----------------------------------------------------------------------------
# ugaro_core: the lines between the cells
# -----------------------------------------------------------------------------
ROW = re.compile(r"(?m)^\s*(\w+)\s+((?:metal\d|via\d)(?:\+metal\d)*)\s+([xyXY-])"
                 r"\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*$")


def core_rows(path):
    """{line: [(layers, direction, (x1, y1, x2, y2))]} of the LINES table of
    layout/ugaro_core.tcl, from its set and append blocks."""
    text = Path(path).read_text()
    blocks = re.findall(r"(?ms)^(?:set|append) LINES \{\n(.*?)^\}", text)
    if not blocks:
        raise ValueError(f"{path}: no LINES table")
    found = {}
    for block in blocks:
        for number, row in enumerate(block.splitlines(), 1):
            if not row.strip():
                continue
            match = ROW.fullmatch(row)
            if not match:
                raise ValueError(f"{path}: unreadable LINES row {row.strip()!r}")
            line, layers, direction, *corners = match.groups()
            x1, y1, x2, y2 = map(float, corners)
            if any(layer not in SHEET and layer not in VIA for layer in layers.split("+")):
                raise ValueError(f"{path}: LINES row {row.strip()!r} names a layer of no sheet or cut figure")
            if x2 <= x1 or y2 <= y1:
                raise ValueError(f"{path}: LINES row {row.strip()!r} has no area")
            found.setdefault(line, []).append((layers.split("+"), direction, (x1, y1, x2, y2)))
    return found


def row_extent(direction, box):
    """(length along the current, width across it) of a row's rectangle."""
    x1, y1, x2, y2 = box
    return (x2 - x1, y2 - y1) if direction in "xX" else (y2 - y1, x2 - x1)


def core_bus_ends(path):
    """{line: (pair bus, x of its end)} of the BUS_ENDS table of layout/ugaro_core.tcl."""
    block = re.search(r"(?ms)^set BUS_ENDS \{\n(.*?)^\}", Path(path).read_text())
    if not block:
        raise ValueError(f"{path}: no BUS_ENDS table")
    found = {}
    for row in block.group(1).splitlines():
        if not row.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+([sdg][12])\s+(-?[0-9.]+)\s*", row)
        if not match:
            raise ValueError(f"{path}: unreadable BUS_ENDS row {row.strip()!r}")
        found[match.group(1)] = (match.group(2), float(match.group(3)))
    return found


def pair_end_ohms(pair_path, net, end):
    """Resistance that feeding a pair bus at its end adds to its figure from the port."""
    variables, slots = script_variables(pair_path), bus_slots(pair_path)
    at_end = dict(variables, **{f"feed_{net}": end})
    return pair_net_ohms(at_end, slots, net) - pair_net_ohms(variables, slots, net)


def core_line_ohms(path, pair_path=None):
    """{line: series resistance}: its strips in series, each via array once,
    and for a line that takes a pair bus at its end, that bus's part."""
    pair_path = Path(pair_path) if pair_path else Path(path).parent / "lna_pair.tcl"
    ends = core_bus_ends(path)
    ohms = {}
    for line, (net, end) in ends.items():
        ohms[line] = pair_end_ohms(pair_path, net, end)
    for line, rows in core_rows(path).items():
        total = 0.0
        for layers, direction, box in rows:
            if layers[0].startswith("via"):
                total += via_ohms(layers[0], box[2] - box[0], box[3] - box[1])
            elif direction != "-":
                total += strip_ohms(layers, *row_extent(direction, box))
        ohms[line] = ohms.get(line, 0.0) + total
    return ohms


def core_line_pieces(path, line):
    """(what, kind, size) of a drawn line's strips and cuts: size in um2 of
    section across the current, or in cuts. Rows inside a cell, and the metal
    pads of a via stack, whose current runs through the stack, are left out."""
    rows = core_rows(path).get(line)
    if rows is None:
        raise ValueError(f"the core has no line {line}")
    pieces = []
    for layers, direction, box in rows:
        if direction in "XY":
            continue
        if layers[0].startswith("via"):
            pieces.append((f"{line} {layers[0]}", layers[0], cuts(layers[0], box[2] - box[0], box[3] - box[1])))
        elif direction != "-":
            width = row_extent(direction, box)[1]
            pieces.append((f"{line} {layers[0]}", layers[0], width * THICKNESS[layers[0]]))
    return pieces


# -----------------------------------------------------------------------------
# esd_pad and esd_ext: pad diodes and rail clamp, 1 A shared by the units
# -----------------------------------------------------------------------------
# Both cells are drawn by layout/esd_cell.tcl from their own sizes, so one
# floorplan serves both. The figures carry the cell's prefix in its wiring
# file: r_pad_up in spice/wiring_esd_pad.spice, rext_pad_up in
# spice/wiring_esd_ext.spice.
ESD_PREFIX = {"esd_pad": "r_", "esd_ext": "rext_"}
ESD_FIGURES = ("pad_up", "licon_up", "vdd_diode", "strap", "pad_down", "licon_down",
               "vss_return", "vdd_clamp", "vss_clamp")
ESD_FINGER_PITCH = 0.48
LICON = {"n": NDIFF_LICON, "p": PDIFF_LICON}


def esd_sizes(path):
    """The script's sizes: numbers, and lists of numbers as tuples."""
    text = Path(path).read_text()
    sizes = {name: float(value) for name, value in re.findall(r"(?m)^set (\w+)\s+([0-9.]+)\s", text)}
    for name, values in re.findall(r"(?m)^set (\w+)\s+\{([0-9. ]+)\}", text):
        sizes[name] = tuple(float(value) for value in values.split())
    return sizes


class EsdBlock:
    """One diode block: junctions of the pad's diffusion in a tap ring mesh."""

    def __init__(self, d, pad, x0, y0, ncol, count, w, h, tw, sw, regions, bus):
        self.pad, self.ring = pad, "p" if pad == "n" else "n"
        nrow = -(-count // ncol)
        self.x0, self.y0, self.ncol, self.nrow = x0, y0, ncol, nrow
        self.w, self.h, self.tw, self.sw, self.regions = w, h, tw, sw, regions
        self.gap = d["DIFF_GAP"]
        self.f = d["RING_IN"] + 0.08
        self.px = w + 2 * self.gap + sw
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


def esd_floorplan(d):
    gap = d["DIFF_GAP"]
    xd = d["GR_W"] + d["GR_GAP"] + 1.3
    dn_cols, dn_sw, cols = int(d["DN_COLS"]), d["DN_SIDE_W"], int(d["UP_COLS"])
    dn_rows, up_rows = -(-int(d["NDN"]) // dn_cols), -(-int(d["NUP"]) // cols)
    # both blocks rise where the clamp's drain bus would stand above D_up's bus
    dn_h = dn_rows * (d["DN_TAP_W"] + d["DN_H"] + 2 * gap) + d["DN_TAP_W"]
    up_h = up_rows * (d["TAP_W"] + d["UP_H"] + 2 * gap) + d["TAP_W"]
    bus_top = 2 * d["CL_BUS_H"] + 4.25 + d["CL_ROWS"] * (d["CL_WF"] + 3.02)
    yd = max(d["GR_W"] + d["GR_GAP"], np.ceil((bus_top - up_h - 0.7 - dn_h) * 20.0) / 20.0)
    xr = xd + (dn_cols + 1) * dn_sw + dn_cols * (d["DN_W"] + 2 * gap) + d["BUS_GAP"]
    down = EsdBlock(d, "n", xd, yd, dn_cols, int(d["NDN"]), d["DN_W"], d["DN_H"], d["DN_TAP_W"], dn_sw,
                    d["DN_STACK"], (xr, xr + d["RBUS_W"]))
    sw = d["SIDE_W"]
    xu = xd + (cols + 1) * sw + cols * (d["UP_W"] + 2 * gap) + d["BUS_GAP"]
    up = EsdBlock(d, "p", xd, down.top + 0.7, cols, int(d["NUP"]), d["UP_W"], d["UP_H"], d["TAP_W"], sw,
                  d["UP_STACK"], (xu, xu + d["UBUS_W"]))
    px2 = xu + d["UBUS_W"] + 1.3
    gx2 = px2 + d["GR_GAP"] + d["GR_W"]
    devw = (d["CL_NF"] - 1) * ESD_FINGER_PITCH + 0.77
    rowpitch = d["CL_WF"] + 3.02
    ty2 = d["CL_BUS_H"] + 3.0 + d["CL_ROWS"] * rowpitch + 0.25
    cx0 = gx2 + d["CL_GAP"]
    return {"up": up, "down": down, "px2": px2, "bx1": cx0 + 0.1, "devw": devw,
            "ybus_d": (ty2 + 1.0, ty2 + 1.0 + d["CL_BUS_H"])}


def esd_licon(network, a, b, kind, count, what):
    network.lumped(a, b, LICON[kind] / count, [("licon", count, 1.0)], what)


def esd_pad_network(d, block):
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
            esd_licon(network, f"{node}li", f"{node}j", block.pad, count, "licon")
            network.sink(f"{node}j", 1.0 / len(block.units))
    return network


def esd_ring_sides(block, c, r):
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


def esd_ring_network(d, block, feed_y, lift, bus_layers):
    """Each unit's well through its share of the ring's licons and mcons, the
    met1 mesh, the lift at each stripe's end into the bus, and the bus to
    the feed at feed_y. The bus's own met1 (and met2 for D_up) is left out."""
    network = PathNetwork()
    for c, r in block.units:
        unit = f"u{c}_{r}"
        network.sink(unit, 1.0 / len(block.units))
        for band, (width, depth), shared in esd_ring_sides(block, c, r):
            share = 0.5 if shared else 1.0
            esd_licon(network, unit, f"{band}@{unit}", block.ring, cuts("licon", width, depth) * share, "licon")
            network.via(f"{band}@{unit}", band, "mcon", cuts("mcon", width, depth) * share, "ring mcon")

    band_h = block.tw - 2 * block.f + 0.12
    band_v = block.sw - 2 * block.f + 0.12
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
            _, border, size, _ = VIA[via]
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


def esd_bus_network(d, plan, net):
    """The clamp's drain bus with the strap that feeds its west end from
    D_up's bus (feed "feed" on met3 and met4), or the source bus to its port
    on met5 at the middle: each metal between the cut columns of its via3
    and via4 arrays, and each line drawing its share on met3 and met4."""
    network = PathNetwork()
    span = plan["devw"] - 0.2
    bx1, height = plan["bx1"], d["CL_BUS_H"]
    bx2 = bx1 + span
    lines = [bx1 + span / 2 + x for x in esd_clamp_pieces(d, net)["xs"]]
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
        _, border, size, _ = VIA[via]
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


def esd_split(network, feed="feed"):
    """{piece: its share of the path's resistance, power over 1 A squared}."""
    voltage = network.voltages(feed)
    found = {}
    for (a, b, ohms), (what, _) in zip(network.resistors, network.pieces):
        found[what] = found.get(what, 0.0) + (voltage[a] - voltage[b]) ** 2 / ohms
    return found


def esd_feed_y(plan):
    return sum(plan["ybus_d"]) / 2


def esd_networks(d):
    """{path: (network, feed)} of the pad diodes' paths and the clamp's buses."""
    plan = esd_floorplan(d)
    up, down = plan["up"], plan["down"]
    return {
        "pad_up": (esd_pad_network(d, up), "pad"),
        "cathode_up": (esd_ring_network(d, up, esd_feed_y(plan), [("via1", "m2"), ("via2", "m3")],
                                        ("metal3", "metal4")), "feed"),
        "drain_bus": (esd_bus_network(d, plan, "drain"), "feed"),
        "source_bus": (esd_bus_network(d, plan, "source"), "feed"),
        "pad_down": (esd_pad_network(d, down), "pad"),
        "anode_down": (esd_ring_network(d, down, (down.y0 + down.top) / 2, [("via1", "m2")],
                                        ("metal2", "metal3")), "feed"),
    }


def esd_bus_drops(taps, currents, port, g):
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


def esd_conductance(widths):
    return sum(width / SHEET[layer] for layer, width in widths.items())


def esd_clamp_pieces(d, net):
    """Per-stripe cut counts, the landing via2, the lines and the bus of the drain or source."""
    rows, fingers, width = int(d["CL_ROWS"]), int(d["CL_NF"]), d["CL_WF"]
    lines = int(d["CL_LINES"])
    own = [n for n in range(lines) if (n % 2 == 0) == (net == "drain")]
    span = (fingers - 1) * ESD_FINGER_PITCH + 0.77 - 0.2
    pitch = span / (lines + 1)
    return {
        "licon": cuts("licon", 0.17, width - 0.12), "mcon": cuts("mcon", 0.17, width - 0.12),
        "via1": cuts("via1", 0.26, d["CL_HS"] - 0.12), "via2": cuts("via2", d["CL_LW"] - 0.2, d["CL_HS"] - 0.2),
        "stripes": rows * fingers / 2, "landings": len(own) * rows, "own": own, "span": span,
        "xs": [-span / 2 + (n + 0.5) * pitch for n in own],
    }


def esd_clamp(d, net):
    """Clamp drain (fed at the drain bus's west end, where the strap lands) or
    source (port at the middle of its bus), mean per finger."""
    rows, fingers, width = int(d["CL_ROWS"]), int(d["CL_NF"]), d["CL_WF"]
    p = esd_clamp_pieces(d, net)
    stripe = LICON["n"] / p["licon"] + VIA["mcon"][0] / p["mcon"] + VIA["via1"][0] / p["via1"]
    if net == "drain":
        stripe /= p["stripes"]
    else:
        # the two outer source stripes of a row carry one finger each
        stripe *= (2 - 2 / fingers) / (rows * fingers)
    landing = VIA["via2"][0] / p["via2"] / p["landings"]
    rowpitch = width + 0.32 + 1.0 + 1.2 + 0.5
    if net == "drain":
        straps = [r * rowpitch + 0.18 + d["CL_HS"] / 2 for r in range(rows)]
        edge = rows * rowpitch - rowpitch / 2 + 0.25 + 1.0
    else:
        straps = [r * rowpitch - 0.18 - d["CL_HS"] / 2 for r in range(rows)]
        edge = -rowpitch / 2 - 0.25 - 1.0
    share = 1.0 / p["landings"]
    g_line = esd_conductance({"metal3": d["CL_LW"], "metal4": d["CL_LW"]})
    line = sum(esd_bus_drops(straps, [share] * rows, edge, g_line)) / rows
    g_bus = esd_conductance({layer: d["CL_BUS_H"] for layer in ("metal3", "metal4", "metal5")})
    port = -p["span"] / 2 if net == "drain" else 0.0
    bus = sum(esd_bus_drops(p["xs"], [1.0 / len(p["own"])] * len(p["own"]), port, g_bus)) / len(p["own"])
    return stripe + landing + line + bus


def esd_clamp_loads(d, net):
    """(piece, kind, size, amps) at 1 A of the stripes, landings and lines."""
    p = esd_clamp_pieces(d, net)
    stripe, line = 1.0 / p["stripes"], 1.0 / len(p["own"])
    return [
        ("stripe licon", "licon", p["licon"], stripe), ("stripe mcon", "mcon", p["mcon"], stripe),
        ("stripe via1", "via1", p["via1"], stripe), ("landing", "via2", p["via2"], 1.0 / p["landings"]),
        ("line", "metal3", d["CL_LW"] * (THICKNESS["metal3"] + THICKNESS["metal4"]), line),
    ]


def esd_figures(d, paths=None):
    """{figure: ohm} from the sizes, without the cell's prefix."""
    paths = paths or esd_networks(d)
    parts = {name: esd_split(network, feed) for name, (network, feed) in paths.items()}

    def total(name, *keys, skip=()):
        return sum(ohms for what, ohms in parts[name].items() if (not keys or what in keys) and what not in skip)

    return {
        "pad_up": total("pad_up", skip=("licon",)),
        "licon_up": total("pad_up", "licon") + total("cathode_up", "licon"),
        "vdd_diode": total("cathode_up", skip=("licon",)),
        "strap": total("drain_bus", "strap"),
        "pad_down": total("pad_down", skip=("licon",)),
        "licon_down": total("pad_down", "licon") + total("anode_down", "licon"),
        "vss_return": total("anode_down", skip=("licon",)),
        "vdd_clamp": esd_clamp(d, "drain"),
        "vss_clamp": esd_clamp(d, "source"),
    }


def esd_loads(d, path, paths=None):
    """(piece, kind, size, amps at 1 A) of every piece of the up, down or clamp path."""
    paths = paths or esd_networks(d)
    names = {"up": ("pad_up", "cathode_up"), "down": ("pad_down", "anode_down"), "clamp": ("drain_bus", "source_bus")}
    found = [load for name in names[path] for load in paths[name][0].loads(paths[name][1])]
    if path == "clamp":
        found.extend(esd_clamp_loads(d, "drain") + esd_clamp_loads(d, "source"))
    return found


def esd_wiring(path):
    """{wiring-file parameter: ohm} of an ESD cell from its layout script."""
    prefix = ESD_PREFIX[Path(path).stem]
    return {prefix + name: ohms for name, ohms in esd_figures(esd_sizes(path)).items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in ESD_PREFIX):
        print(f"usage: python -m ugaro.wiring [{' | '.join(ESD_PREFIX)}]", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    if argv:
        for name, ohms in esd_wiring(root / f"layout/{argv[0]}.tcl").items():
            print(f"{name} = {ohms:.4f}")
        return 0
    for net, ohms in pair_wiring(root / "layout/lna_pair.tcl").items():
        print(f"pair_{net} = {ohms:.4f}")
    p2, vss = rref_wiring(root / "layout/ref_trim.tcl")
    print(f"rref_p2 = {p2:.4f}")
    print(f"rref_vss = {vss:.4f}")
    switch = root / "layout/dicke_sw.tcl"
    for end, ohms in switch_wiring(switch).items():
        print(f"switch_{end} = {ohms:.4f}")
    print(f"switch_access = {switch_access_ohms(switch):.4f}")
    for part, ohms in injector_well(root / "layout/noise_inj.tcl").items():
        print(f"inj_well_{part} = {ohms:.2f}")
    for line, ohms in core_line_ohms(root / "layout/ugaro_core.tcl").items():
        print(f"core_{line} = {ohms:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
