# =============================================================================
# test_core_wiring.py    Core lines: resistance, symmetry and zap current
# =============================================================================
import re
import tomllib
from pathlib import Path

import pytest

from ugaro import extwiring, wiring

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "layout/ugaro_core.tcl"
PARAMS = ROOT / "spice/wiring_core.spice"
TABLE = ROOT / "tests/cases/esd_split.toml"


def rows_text(rows, ends=()):
    return ("set BUS_ENDS {\n" + "".join(f"    {row}\n" for row in ends) + "}\n"
            + "set LINES {\n" + "".join(f"    {row}\n" for row in rows) + "}\n")


# -----------------------------------------------------------------------------
# The table and its arithmetic
# -----------------------------------------------------------------------------
def test_strip_and_via_rows_add_in_series(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text(rows_text(["a metal5 x 0 0 10 2",
                                 "a metal4+metal5 Y 0 0 2 10",
                                 "a via4 - 0 0 4.0 1.2",
                                 "a metal4 - 0 0 4 2"]))
    ohms = wiring.core_line_ohms(script)["a"]
    stacked = 1 / (2 / (0.047 * 10) + 2 / (0.029 * 10))
    via = wiring.VIA["via4"][0] / wiring.cuts("via4", 4.0, 1.2)
    assert ohms == pytest.approx(0.029 * 5 + stacked + via)
    assert wiring.cuts("via4", 4.0, 1.2) == 2


def test_a_drawn_strip_counts_its_section_and_a_cell_strip_none(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text(rows_text(["a metal5 y 0 0 3 40", "a metal5 X 0 0 40 3", "a metal4 - 0 0 3 3"]))
    pieces = wiring.core_line_pieces(script, "a")
    assert pieces == [("a metal5", "metal5", pytest.approx(3 * wiring.THICKNESS["metal5"]))]


@pytest.mark.parametrize("row", ["a metal5 q 0 0 1 1", "a metal9 x 0 0 1 1", "a metal5 x 0 0 1", "a metal5 x 2 0 1 1"])
def test_a_garbled_row_fails(tmp_path, row):
    script = tmp_path / "core.tcl"
    script.write_text(rows_text(["b metal5 x 0 0 1 1", row]))
    with pytest.raises(ValueError):
        wiring.core_rows(script)


def test_a_bus_taken_at_its_port_adds_nothing_and_at_its_end_some(tmp_path):
    pair = ROOT / "layout/lna_pair.tcl"
    port = wiring.script_variables(pair)["feed_s1"]
    assert wiring.pair_end_ohms(pair, "s1", port) == pytest.approx(0.0, abs=1e-9)
    assert wiring.pair_end_ohms(pair, "s1", -41.625) > 0.05
    script = tmp_path / "core.tcl"
    script.write_text(rows_text(["src1 metal5 x 0 0 10 2"], ["src1 s1 -41.625"]))
    assert wiring.core_line_ohms(script, pair)["src1"] == pytest.approx(0.029 * 5 + wiring.pair_end_ohms(pair, "s1", -41.625))


def test_a_garbled_bus_end_fails(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text(rows_text(["a metal5 x 0 0 1 1"], ["src1 s3 -41.625"]))
    with pytest.raises(ValueError):
        wiring.core_bus_ends(script)


def test_a_script_without_the_table_fails(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text("set X 1\n")
    with pytest.raises(ValueError):
        wiring.core_rows(script)
    with pytest.raises(ValueError):
        wiring.core_line_pieces(CORE, "no_such_line")


# -----------------------------------------------------------------------------
# The level above holds the script's figures
# -----------------------------------------------------------------------------
def test_every_line_resistor_matches_the_script():
    held = {name: float(value) for name, value in re.findall(r"(?m)^\.param (core_\w+)\s*=\s*(\S+)", PARAMS.read_text())}
    drawn = {f"core_{line}": ohms for line, ohms in wiring.core_line_ohms(CORE).items()}
    assert set(held) == set(drawn), f"only in {PARAMS.name}: {set(held) - set(drawn)}; only drawn: {set(drawn) - set(held)}"
    for name, ohms in drawn.items():
        assert held[name] == pytest.approx(ohms, rel=0.01, abs=5e-4), name


def test_the_macro_uses_every_line_resistor():
    text = "".join((ROOT / "spice" / name).read_text() for name in ("ugaro.spice", "lna.spice"))
    used = set(re.findall(r"\{(core_\w+)\}", text))
    held = set(re.findall(r"(?m)^\.param (core_\w+)", PARAMS.read_text()))
    assert used == held, f"unused: {held - used}; undefined: {used - held}"


# -----------------------------------------------------------------------------
# Mirror images
# -----------------------------------------------------------------------------
def drawn(line):
    return sorted(box for layers, direction, box in wiring.core_rows(CORE)[line] if direction not in "XY")


def mirrored(boxes, axis):
    return sorted((round(2 * axis - x2, 3), y1, round(2 * axis - x1, 3), y2) for x1, y1, x2, y2 in boxes)


@pytest.mark.parametrize("left, right, axis", [
    ("p1_line", "p2_line", "AXIS_IN"), ("p1_stub", "p2_stub", "AXIS_IN"),
    ("d1_coil", "d2_coil", "AXIS_AMP"), ("o1", "o2", "AXIS_AMP"), ("o1_tank", "o2_tank", "AXIS_AMP")])
def test_pairs_of_lines_are_mirror_images(left, right, axis):
    centre = wiring.script_variables(CORE)[axis]
    assert mirrored(drawn(left), centre) == drawn(right)


def test_the_outputs_mirror_each_other_beyond_the_buffer():
    centre = wiring.script_variables(CORE)["AXIS_AMP"]
    long_rows = lambda line: [box for box in drawn(line) if box[3] - box[1] > 10]
    assert mirrored(long_rows("outp"), centre) == long_rows("outn")


def test_a_broken_mirror_is_seen():
    centre = wiring.script_variables(CORE)["AXIS_IN"]
    boxes = drawn("p1_line")
    moved = [(x1 + 0.5, y1, x2 + 0.5, y2) for x1, y1, x2, y2 in boxes]
    assert mirrored(moved, centre) != drawn("p2_line")


# -----------------------------------------------------------------------------
# Zap current in the lines, from the ESD bench's split
# -----------------------------------------------------------------------------
# each line that a zap crosses, and the paths of the split that flow in it
ZAP_LINES = {
    "pad_esd":   ("i_dup_a", "i_ddn_a"),
    "pad_strap": ("i_strap_a",),
    "p1_stub":   ("i_switch_a",),
    "p1_line":   ("i_primary_a",),
    "p2_line":   ("i_primary_a",),
    "p2_stub":   ("i_mref_a", "i_inj_a"),
    "p2_feed":   ("i_rref_a",),
    "inj":       ("i_inj_a",),
    "vss_sw":    ("i_vsw_a",),
    "vss_ddn":   ("i_ddn_a",),
    "vdd_esd":   ("i_vesd_a",),
    "pad2_esd":  ("i_dup2_a", "i_ddn2_a"),
    "px":        ("i_sx_a",),
    "xp2":       ("i_sx_a",),
    "p2_tap":    ("i_mref_a", "i_inj_a", "i_sx_a"),
    "vss_esdx":  ("i_ret2_a",),
    "vdd_esdx":  ("i_vdd2_a",),
    "vss_x":     ("i_sh_a",),
}
# lines that two zaps cross, each on its own: the larger counts
EITHER_ZAP = {"pad_esd": None, "pad2_esd": None, "p2_tap": ("i_sx_a",)}


@pytest.fixture(scope="module")
def split():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE.relative_to(ROOT)} is missing: write it from the ESD bench with python3 -m ugaro.esdsplit")
    table = tomllib.loads(TABLE.read_text()).get("split", {})
    keys = {key for keys in ZAP_LINES.values() for key in keys}
    missing = sorted(keys - set(table))
    assert not missing, f"{TABLE.name} holds no {', '.join(missing)}"
    return {key: float(table[key]) for key in keys}


def line_loads(line, amps):
    """(what, kind, ratio to its limit) of each piece of a line carrying amps."""
    return [(what, kind, amps / wiring.zap_limit(kind, size)) for what, kind, size in wiring.core_line_pieces(CORE, line)]


@pytest.mark.parametrize("line", sorted(ZAP_LINES))
def test_line_holds_its_zap(split, line):
    # paths that share a line at once add; a line that carries one zap's path
    # or the other's takes the larger
    keys = ZAP_LINES[line]
    if line in EITHER_ZAP and EITHER_ZAP[line] is None:
        amps = max(split[key] for key in keys)
    elif line in EITHER_ZAP:
        other = EITHER_ZAP[line]
        amps = max(sum(split[key] for key in keys if key not in other), sum(split[key] for key in other))
    else:
        amps = sum(split[key] for key in keys)
    loads = line_loads(line, amps)
    assert loads, f"{line} has no drawn piece"
    for what, kind, ratio in sorted(loads, key=lambda item: -item[2]):
        print(f"    {what:<18} {kind:<7} {1e3 * amps:8.1f} mA  {ratio:.3f}")
    over = [f"{what} ({kind}) at {ratio:.2f} of its limit" for what, kind, ratio in loads if ratio > 1.0]
    assert not over, "; ".join(over)


def test_a_narrow_strap_fails_its_zap(tmp_path):
    script = tmp_path / "core.tcl"
    script.write_text(rows_text(["pad_strap metal5 x 60 262 84.4 262.2"]))
    loads = [(what, kind, 0.67 / wiring.zap_limit(kind, size)) for what, kind, size in wiring.core_line_pieces(script, "pad_strap")]
    assert loads[0][2] > 1.0


def test_ext_sw_is_drawn_for_the_split(split):
    # S_x's and S_sh's own metal and cuts are checked in
    # tests/test_ext_wiring.py at the current the cell is drawn for, which the
    # split must not pass
    for key in ("i_sx_a", "i_sh_a"):
        assert split[key] <= extwiring.ZAP_A, f"{key} is {split[key]:.3f} A, ext_sw drawn for {extwiring.ZAP_A} A"


# -----------------------------------------------------------------------------
# The zap benches' copy of the pw2nd card
# -----------------------------------------------------------------------------
# each ESD cell of the macro and its instance in ugaro_input
PW2ND_CELLS = {"esd_pad": "xesd", "esd_ext": "xesdx"}


@pytest.mark.parametrize("deck", ["benches/esdsplit.sp", "benches/extzap.sp"])
def test_the_zap_benches_alter_every_pw2nd_unit(deck):
    units = set()
    for cell, instance in PW2ND_CELLS.items():
        merged = ROOT / f"build/merged/{cell}.spice"
        if not merged.is_file():
            pytest.fail(f"{merged.relative_to(ROOT)} is missing: run make extract")
        found = re.findall(r"(?im)^(x\w+) .* sky130_fd_pr__diode_pw2nd_05v5 ", merged.read_text())
        assert found, f"{cell} holds no pw2nd unit"
        units |= {f"xdut.xin.{instance}.{name.lower()}" for name in found}
    listed = set()
    for words in re.findall(r"(?m)^set pw2nd = \((.*)\)$", (ROOT / deck).read_text()):
        listed |= {word for word in words.split() if word != "$pw2nd"}
    assert listed == units, f"only in {deck}: {sorted(listed - units)}; not in it: {sorted(units - listed)}"
