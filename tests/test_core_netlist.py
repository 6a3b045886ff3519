# =============================================================================
# test_core_netlist.py    Macro netlist against the core's connectivity
# =============================================================================
from pathlib import Path

import pytest

from ugaro import corelines

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"esd_pad", "dicke_sw", "ref_trim", "lna_pair", "lna_casc", "out_buf", "mode_ctl", "noise_inj", "esd_ext", "ext_sw"}
MACRO = [ROOT / "spice" / name for name in ("ugaro.spice", "lna.spice", "passives.spice")]
CORE = ROOT / "spice/ugaro_core.spice"

# each pin of the core: the terminal of the macro that lies on it, as a top
# port or an (instance path, terminal index) of a part outside the core
PINS = {
    "pad": "pad", "p2": ("xin/xbal", 1), "g1": ("xin/xbal", 2), "ct": ("xin/xbal", 3), "g2": ("xin/xbal", 4),
    "src1": ("xamp/xlna/xls1", 0), "src2": ("xamp/xlna/xls2", 0), "d1": ("xamp/xlna/xlmid", 0),
    "d2": ("xamp/xlna/xlmid", 1), "o1": ("xamp/xlna/xld1", 1), "o2": ("xamp/xlna/xld2", 1),
    "outp": "outp", "outn": "outn", "vdd": "vdd", "vss": "vss", "ibias": "ibias", "dicke": "dicke",
    "hot": "hot", "ext": "ext", "en": "en", "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "trim3": "trim3",
    "pad2": "pad2",
}
OUTSIDE = {"balun", "coil"}


def subcircuits(paths):
    """{name: (ports, [(element, [nodes], model)])} of SPICE files."""
    found, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split(";")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif head.startswith(".") or current is None or current in OUTSIDE:
                continue
            elif head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                found[current][1].append((words[0], plain[:-1], plain[-1]))
            elif head[0] in "rc":
                found[current][1].append((words[0], words[1:3], head[0]))
            else:
                raise ValueError(f"{path}: unexpected element {line!r}")
    return found


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def flatten(circuits, top, lines=None):
    """(cells {type: [nets]}, outside {path: [nets]}, Nets) with resistors shorted and capacitors dropped.
    The calls of the core's lines blocks go into lines {block: [nets]} when it is given."""
    nets, cells, outside = Nets(), {}, {}

    def walk(name, prefix, bound):
        ports, elements = circuits[name]
        scope = lambda node: bound.get(node, node if node in ("0",) else f"{prefix}{node}")
        for element, nodes, model in elements:
            nodes = [scope(node) for node in nodes]
            if model == "r":
                nets.join(*nodes)
            elif model.startswith("core_lines_") and lines is not None:
                assert model not in lines, f"{model} placed twice"
                lines[model] = nodes
            elif model == "c" or model.startswith("core_lines_"):
                continue
            elif model in CELLS:
                assert model not in cells, f"{model} placed twice"
                cells[model] = nodes
            elif model in OUTSIDE:
                outside[f"{prefix}{element.lower()}".replace(".", "/")] = nodes
            elif model in circuits:
                child_ports = circuits[model][0]
                assert len(child_ports) == len(nodes), f"{element} has {len(nodes)} nodes for {model}"
                walk(model, f"{prefix}{element.lower()}/", dict(zip(child_ports, nodes)))
            else:
                raise ValueError(f"{element} places {model}, which no file defines")

    ports = circuits[top][0]
    walk(top, "", {port: port for port in ports})
    return cells, outside, nets


def partition(cells, nets, pins):
    """{net class: sorted (cell, port index) and pin names on it}."""
    classes = {}
    for cell, nodes in cells.items():
        for index, node in enumerate(nodes):
            classes.setdefault(nets.find(node), set()).add((cell, index))
    for pin, node in pins.items():
        classes.setdefault(nets.find(node), set()).add(("pin", pin))
    return sorted(sorted(members) for members in classes.values())


def macro_partition():
    circuits = subcircuits(MACRO)
    cells, outside, nets = flatten(circuits, "ugaro")
    pins = {}
    for pin, where in PINS.items():
        if isinstance(where, str):
            pins[pin] = where
        else:
            path, index = where
            if path not in outside:
                pytest.fail(f"the macro has no {path} outside the core")
            pins[pin] = outside[path][index]
    return cells, partition(cells, nets, pins)


def core_partition():
    circuits = subcircuits([CORE])
    ports, elements = circuits["ugaro_core"]
    assert set(ports) == set(PINS), f"core pins differ: {set(ports) ^ set(PINS)}"
    nets = Nets()
    cells = {}
    for element, nodes, model in elements:
        assert model in CELLS, f"{element} places {model}, which is no drawn cell"
        assert model not in cells, f"{model} placed twice"
        cells[model] = nodes
    return cells, partition(cells, nets, {pin: pin for pin in ports})


def test_the_macro_and_the_core_place_the_same_cells():
    assert set(macro_partition()[0]) == set(core_partition()[0]) == CELLS


def test_the_macro_and_the_core_join_the_same_ports():
    macro, core = macro_partition()[1], core_partition()[1]
    only_macro = [group for group in macro if group not in core]
    only_core = [group for group in core if group not in macro]
    assert not only_macro and not only_core, f"macro nets {only_macro[:3]} against core nets {only_core[:3]}"


def test_the_lines_blocks_sit_on_their_nets():
    # each port of a lines block against a cell port or pin of the core that
    # lies on the same net; the injector branch is p2, cut only to extract it
    lines = {}
    cells, outside, nets = flatten(subcircuits(MACRO), "ugaro", lines)
    assert set(lines) == set(corelines.LINES)
    core_cells = core_partition()[0]
    where = {net: ("pin", net) for net in PINS}
    for cell, nodes in core_cells.items():
        for index, node in enumerate(nodes):
            where.setdefault(node, (cell, index))
    where["inj_line"] = where["p2"]
    pins = {pin: at if isinstance(at, str) else outside[at[0]][at[1]] for pin, at in PINS.items()}
    for block, nodes in lines.items():
        ports = corelines.ports(block)
        assert len(nodes) == len(ports), f"{block} is called with {len(nodes)} nodes for {len(ports)} ports"
        bound = dict(zip(ports, nodes))
        for net, name in [*corelines.names(block).items(), ("vss", corelines.GROUND)]:
            cell, index = where[net]
            node = pins[index] if cell == "pin" else cells[cell][index]
            assert nets.find(bound[name]) == nets.find(node), f"{block} port {name} is not on the core's {net}"


def test_a_swapped_connection_is_seen(tmp_path):
    text = CORE.read_text().replace("xsw    pad p2 dq vdd vss", "xsw    pad p2 hq vdd vss")
    assert text != CORE.read_text()
    swapped = tmp_path / "core.spice"
    swapped.write_text(text)
    circuits = subcircuits([swapped])
    ports, elements = circuits["ugaro_core"]
    cells = {model: nodes for _, nodes, model in elements}
    assert partition(cells, Nets(), {pin: pin for pin in ports}) != core_partition()[1]


def test_a_net_shorted_by_a_resistor_is_seen(tmp_path):
    text = (ROOT / "spice/ugaro.spice").read_text()
    marker = ".ends ugaro_input"
    assert marker in text
    shorted = tmp_path / "ugaro.spice"
    shorted.write_text(text.replace(marker, "rslip  hq  dq  1\n" + marker))
    circuits = subcircuits([shorted, *MACRO[1:]])
    cells, outside, nets = flatten(circuits, "ugaro")
    pins = {pin: where if isinstance(where, str) else outside[where[0]][where[1]] for pin, where in PINS.items()}
    assert partition(cells, nets, pins) != macro_partition()[1]


def test_an_unknown_element_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt t a b\nq1 a b b npn\n.ends t\n")
    with pytest.raises(ValueError):
        subcircuits([bad])
