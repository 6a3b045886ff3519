# =============================================================================
# test_passives.py    Balun and coil models against their Q and k
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """* passives check
.include {root}/spice/passives.spice
xbal p1 0 s1 ct s2 0 balun lp=4n ls=4n k=0.8 kh=0.9 cterm=0 cwind=0
xcoil c1 0 0 coil l=8n cterm=0
iprim 0 p1 dc 0 ac 1
icoil 0 c1 dc 0 ac 1
rct ct 0 1e12
.control
set num_threads=1
ac lin 3 1.3g 1.5g
let zp = v(p1)
let zc = v(c1)
let qp = imag(zp)/real(zp)
let qc = imag(zc)/real(zc)
let ratio = mag(v(s1)-v(s2))/mag(v(p1))
print qp qc ratio
.endc
.end
"""


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    (folder / "passives.sp").write_text(DECK.format(root=ROOT))
    done = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout
    # ngspice splits a wide print into tables, each headed by its vector names
    columns = {}
    for header, rows in re.findall(r"(?m)^Index\s+frequency\s+(.*)\n-+\n((?:\d+\t.*\n?)+)", done.stdout):
        names = header.split()
        for row in rows.strip().split("\n"):
            fields = row.split()
            for name, value in zip(names, fields[2:]):
                columns.setdefault(name, {})[round(float(fields[1]) / 1e8)] = float(value)
    assert {"qp", "qc", "ratio"} <= set(columns), done.stdout
    table = {step: (columns["qp"][step], columns["qc"][step], columns["ratio"][step]) for step in (13, 14, 15)}
    return table


def test_q_is_8_at_1p4_ghz(printed):
    primary, coil, _ = printed[14]
    assert primary == pytest.approx(8.0, abs=1e-3)
    assert coil == pytest.approx(8.0, abs=1e-3)


def test_q_scales_with_frequency(printed):
    assert printed[13][0] == pytest.approx(8.0 * 13 / 14, abs=1e-3)
    assert printed[15][0] == pytest.approx(8.0 * 15 / 14, abs=1e-3)


def test_open_secondary_sees_k(printed):
    # Open secondary: its voltage is the primary's times M/L1 times the
    # primary's inductive share, 0.8 * (Q / |Q - j|).
    _, _, ratio = printed[14]
    share = 8.0 / abs(complex(8.0, -1.0))
    assert ratio == pytest.approx(0.8 * share, rel=1e-3)


def test_primary_dc_resistance_is_rdc(tmp_path):
    deck = f"""* primary DC resistance
.include {ROOT}/spice/passives.spice
xbal p1 0 s1 ct s2 0 balun lp=4n ls=4n k=0.8 kh=0.9 cterm=0 cwind=0 rdc=1.3
iprim 0 p1 dc 1
rct ct 0 1e12
.control
set num_threads=1
op
print v(p1)
.endc
.end
"""
    (tmp_path / "dc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"v\(p1\) = ([-+0-9.e]+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout
    assert float(found.group(1)) == pytest.approx(1.3, rel=1e-6)
