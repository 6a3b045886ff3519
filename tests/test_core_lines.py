# =============================================================================
# test_core_lines.py    Core lines' couplings kept between their nets
# =============================================================================
import re
from collections import defaultdict
from pathlib import Path

import pytest

from ugaro import corelines

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests/cases/core_lines_small.spice"
EXTRACTED = ROOT / "build/core/ugaro_core_top.spice"
WRITTEN = ROOT / "build/core/lines.spice"
INPUT_INNER = {"p2", "inj_line", "dq", "hq", "xq"}
AMP_INNER = {"o1", "o2", "irep"}
LNA_INNER = {"d1", "d2", "src1", "src2"}


def read_lines(path):
    """{(net, net): farads} of a written lines file, in the core's net names, vss for a ground."""
    text = Path(path).read_text()
    found = defaultdict(float)
    for block, ports, body in re.findall(r"(?ms)^\.subckt (\w+) ([^\n]*)$(.*?)^\.ends", text):
        assert ports.split() == corelines.ports(block), f"{block} has ports {ports}"
        core = {name: net for net, name in corelines.names(block).items()}
        core[corelines.GROUND] = corelines.GROUND
        for line in body.strip().splitlines():
            _, a, b, value = line.split()
            found[tuple(sorted((core[a], core[b])))] += float(value)
    return found


def couplings(capacitors):
    """{(net, net): farads} of the capacitors between two nets of the macro."""
    found = defaultdict(float)
    for a, b, value in capacitors:
        if not corelines.is_ground(a) and not corelines.is_ground(b) and a != b:
            found[tuple(sorted((a, b)))] += value
    return found


def net_totals(pairs):
    totals = defaultdict(float)
    for (a, b), value in pairs.items():
        for net in {a, b} - {corelines.GROUND}:
            totals[net] += value
    return totals


# -----------------------------------------------------------------------------
# A small written case
# -----------------------------------------------------------------------------
def test_each_coupling_lands_in_the_lowest_block_that_holds_both(tmp_path):
    placed, apart = corelines.sort_capacitors(corelines.top_capacitors(SMALL))
    expected = {
        "core_lines_lna":   {("g1", "s1"): 6e-15, ("d1", "o1"): 2e-15, ("d1", "en"): 0.1e-15, ("s2", "vss"): 0.5e-15},
        "core_lines_amp":   {("o1", "outp"): 1e-15, ("o1", "o2"): 0.05e-15},
        "core_lines_input": {("pad2", "vdd"): 3e-15, ("enb", "hq"): 0.3e-15, ("inj", "p2"): 0.4e-15,
                             ("dq", "vss"): 0.7e-15, ("pad", "vss"): 10e-15},
        "core_lines_top":   {("s2", "trim3"): 0.2e-15, ("enb", "enq"): 0.6e-15, ("trim0", "vss"): 0.5e-15},
    }
    for block, pairs in expected.items():
        assert dict(placed[block]) == pytest.approx(pairs), block
    assert dict(apart) == pytest.approx({("src2", "trim0"): 0.5e-15})

    target = tmp_path / "lines.spice"
    corelines.write(placed, apart, SMALL, target)
    assert re.search(r"(?m)^\.param core_inj_line = 4e-16$", target.read_text())
    written = read_lines(target)
    kept = {pair: value for pair, value in written.items() if corelines.GROUND not in pair}
    assert kept == pytest.approx({pair: value for pair, value in couplings(corelines.top_capacitors(SMALL)).items()
                                  if pair != ("src2", "trim0")})


def test_a_net_that_no_block_holds_fails(tmp_path):
    case = tmp_path / "top.spice"
    case.write_text(SMALL.read_text().replace("C12 o1 o2", "C12 o1 tout"))
    with pytest.raises(ValueError, match="tout"):
        corelines.sort_capacitors(corelines.top_capacitors(case))


def test_only_nets_that_no_block_holds_together_are_grounded():
    # ugaro_input and ugaro_amp keep the ports that the model bench calls them
    # with, so a net inside one meets only the nets that block holds
    held = {block: set(corelines.names(block)) for block in corelines.LINES}
    inside = [(INPUT_INNER, held["core_lines_input"]),
              (AMP_INNER, held["core_lines_amp"] | LNA_INNER),
              (LNA_INNER, held["core_lines_lna"])]
    every = set().union(*held.values())
    for a in sorted(every):
        for b in sorted(every - {a}):
            apart = any((a in nets and b not in reach) or (b in nets and a not in reach) for nets, reach in inside)
            assert (corelines.coupling_block(a, b) is None) == apart, (a, b)


# -----------------------------------------------------------------------------
# The macro's lines file against the core's extraction
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def extracted():
    for path in (EXTRACTED, WRITTEN):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make extract")
    return corelines.top_capacitors(EXTRACTED), read_lines(WRITTEN)


def test_the_lines_hold_the_extractions_couplings(extracted):
    capacitors, written = extracted
    drawn = couplings(capacitors)
    kept = {pair: value for pair, value in written.items() if corelines.GROUND not in pair}
    grounded = {pair: value for pair, value in drawn.items() if pair not in kept}
    # only the trim lines, which every bench holds at DC, may meet the pair's
    # inner lines unheld
    assert all(set(pair) & LNA_INNER and any(net.startswith("trim") for net in pair) for pair in grounded), sorted(grounded)
    assert sum(kept.values()) + sum(grounded.values()) == pytest.approx(sum(drawn.values()), rel=1e-6, abs=1e-19)
    for pair, value in kept.items():
        assert value == pytest.approx(drawn[pair], rel=1e-5, abs=1e-21), pair
    print(f"    {len(kept)} couplings {1e15 * sum(kept.values()):.2f} fF kept, "
          f"{len(grounded)} {1e15 * sum(grounded.values()):.2f} fF grounded at both ends")


def test_every_net_keeps_its_capacitance(extracted):
    capacitors, written = extracted
    drawn = defaultdict(float)
    for a, b, value in capacitors:
        for net in {a, b}:
            if not corelines.is_ground(net):
                drawn[net] += value
    totals = net_totals(written)
    assert set(totals) == set(drawn)
    for net, value in drawn.items():
        assert totals[net] == pytest.approx(value, rel=1e-5, abs=1e-20), net
