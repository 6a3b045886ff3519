# =============================================================================
# test_core_ports.py    Core black box against its netlist and LEF
# =============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORE = "ugaro_core"
NETLIST = ROOT / "spice" / "ugaro_core.spice"
BLACK_BOX = ROOT / "verilog" / "ugaro_core.v"
LEF = ROOT / "build" / "layout" / "ugaro_core.lef"

INPUTS = {"ibias", "dicke", "hot", "ext", "en", "trim0", "trim1", "trim2", "trim3"}
OUTPUTS = {"outp", "outn"}
SUPPLY_USE = {"vdd": "POWER", "vss": "GROUND"}
SIGNAL_USE = {"SIGNAL", "ANALOG"}
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


# -----------------------------------------------------------------------------
# Parsers
# -----------------------------------------------------------------------------
def subckt_ports(text, name):
    """The ports of .subckt NAME, in order, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if not match:
        raise ValueError(f"no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


def module_ports(text, name):
    """[(port, direction)] of an ANSI module header, in order."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(([^()]*)\)\s*;", text)
    if not match:
        raise ValueError(f"no module {name} with a closed port list")

    ports, direction = [], None
    for item in match[1].split(","):
        words = re.fullmatch(r"\s*(?:(input|output|inout)\s+)?(?:wire\s+)?([A-Za-z_]\w*)\s*", item)
        if not words:
            raise ValueError(f"module {name}: cannot read the port {' '.join(item.split())!r}")
        direction = words[1] or direction
        if direction is None:
            raise ValueError(f"module {name}: the port {words[2]} has no direction")
        ports.append((words[2], direction))

    names = [port for port, _ in ports]
    if len(set(names)) != len(names):
        raise ValueError(f"module {name} names a port twice")
    return ports


def lef_pins(text, macro):
    """{pin: (DIRECTION or None, USE or None)} of one LEF macro."""
    text = re.sub(r"#[^\n]*", "", text)
    block = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text)
    if not block:
        raise ValueError(f"no MACRO {macro}")

    pins = {}
    for match in re.finditer(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", block[1]):
        name, head = match[1], re.split(r"(?m)^\s*PORT\b", match[2])[0]
        if name in pins:
            raise ValueError(f"MACRO {macro} has two PIN {name}")
        direction = re.search(r"\bDIRECTION\s+(\w+)", head)
        use = re.search(r"\bUSE\s+(\w+)", head)
        pins[name] = (direction and direction[1].upper(), use and use[1].upper())
    return pins


def lef_problems(pins, ports):
    """Lines on the LEF pins that differ from the black box's ports."""
    wanted = dict(ports)
    problems = [f"{name} has no PIN in the LEF" for name in wanted if name not in pins]
    problems += [f"the LEF has a PIN {name} that the black box lacks" for name in pins if name not in wanted]

    for name, (direction, use) in pins.items():
        if name not in wanted:
            continue
        expected = LEF_DIRECTION[wanted[name]]
        if not direction:
            problems.append(f"{name} has no DIRECTION")
        elif direction != expected:
            problems.append(f"{name} is DIRECTION {direction}, not {expected}")
        if not use:
            problems.append(f"{name} has no USE")
        elif name in SUPPLY_USE and use != SUPPLY_USE[name]:
            problems.append(f"{name} is USE {use}, not {SUPPLY_USE[name]}")
        elif name not in SUPPLY_USE and use not in SIGNAL_USE:
            problems.append(f"{name} is USE {use}, not a signal")
    return problems


def expected_direction(port):
    return "input" if port in INPUTS else "output" if port in OUTPUTS else "inout"


# -----------------------------------------------------------------------------
# Black box against the connectivity
# -----------------------------------------------------------------------------
def test_black_box_ports_follow_subckt():
    netlist = subckt_ports(NETLIST.read_text(), CORE)
    black_box = [port for port, _ in module_ports(BLACK_BOX.read_text(), CORE)]
    assert black_box == netlist


def test_black_box_directions():
    ports = module_ports(BLACK_BOX.read_text(), CORE)
    wrong = [f"{port} is {direction}" for port, direction in ports if direction != expected_direction(port)]
    assert not wrong, ", ".join(wrong)


def test_black_box_has_no_function():
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", BLACK_BOX.read_text(), flags=re.S)
    assert re.search(rf"\(\*\s*blackbox\s*\*\)\s*module\s+{CORE}\b", text)
    body = re.search(r"\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    assert body and not body[1].strip()


# -----------------------------------------------------------------------------
# Black box against the abstract
# -----------------------------------------------------------------------------
def test_lef_pins_match_black_box():
    if not LEF.is_file():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: run make layout")
    problems = lef_problems(lef_pins(LEF.read_text(), CORE), module_ports(BLACK_BOX.read_text(), CORE))
    assert not problems, "; ".join(problems)


# -----------------------------------------------------------------------------
# The parsers themselves
# -----------------------------------------------------------------------------
def test_subckt_continuation_is_joined():
    text = ".subckt cell a b\n+ c d\nr1 a b 1k\n.ends cell\n"
    assert subckt_ports(text, "cell") == ["a", "b", "c", "d"]


def test_good_lef_has_no_problem():
    ports = module_ports(BLACK_BOX.read_text(), CORE)
    pins = lef_pins((CASES / "core_ports.lef").read_text(), CORE)
    assert pins["g1"] == ("INOUT", "SIGNAL")
    assert pins["vss"] == ("INOUT", "GROUND")
    assert lef_problems(pins, ports) == []


def test_pin_without_class_is_reported():
    ports = module_ports(BLACK_BOX.read_text(), CORE)
    pins = lef_pins((CASES / "core_ports_no_class.lef").read_text(), CORE)
    assert pins["g1"] == (None, None)
    assert lef_problems(pins, ports) == ["g1 has no DIRECTION", "g1 has no USE"]


def test_missing_lef_pin_is_reported():
    ports = module_ports(BLACK_BOX.read_text(), CORE)
    pins = lef_pins((CASES / "core_ports_missing_pin.lef").read_text(), CORE)
    assert lef_problems(pins, ports) == ["trim2 has no PIN in the LEF"]


def test_wrong_lef_direction_is_reported():
    ports = module_ports(BLACK_BOX.read_text(), CORE)
    pins = lef_pins((CASES / "core_ports_wrong_direction.lef").read_text(), CORE)
    assert lef_problems(pins, ports) == ["outp is DIRECTION INPUT, not OUTPUT"]


def test_wrong_supply_use_is_reported():
    ports = [("vdd", "inout"), ("vss", "inout")]
    pins = {"vdd": ("INOUT", "GROUND"), "vss": ("INOUT", "SIGNAL")}
    assert lef_problems(pins, ports) == ["vdd is USE GROUND, not POWER", "vss is USE SIGNAL, not GROUND"]


def test_garbled_module_header_fails():
    with pytest.raises(ValueError, match="cannot read the port 'inout p2 inout g1'"):
        module_ports((CASES / "core_ports_garbled.v").read_text(), CORE)


def test_header_without_directions_fails():
    with pytest.raises(ValueError, match="has no direction"):
        module_ports("module ugaro_core (pad, p2);\ninout pad, p2;\nendmodule\n", CORE)
