# =============================================================================
# test_trim_bias.py    Drain bias diodes of the trim units
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
NETLISTS = ("build/xschem/ref_trim.spice", "build/merged/ref_trim.spice")
BITS = range(4)


@pytest.fixture(scope="module")
def built():
    done = subprocess.run(["make", "-s", *NETLISTS], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return {path: (ROOT / path).read_text() for path in NETLISTS}


def pfets(text):
    """(drain, gate, source, body, line) of every pfet_01v8 in ref_trim."""
    body = re.search(r"(?ms)^\.subckt ref_trim .*?^\.ends", text).group(0).replace("\n+", " ")
    found = []
    for line in body.splitlines():
        fields = line.split()
        if "sky130_fd_pr__pfet_01v8" in fields and fields[0].lower().startswith("x"):
            found.append((*(field.lower() for field in fields[1:5]), line))
    return found


# -----------------------------------------------------------------------------
# One diode per bit, in the schematic and the extraction
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("path", NETLISTS)
def test_each_bit_has_its_diode(built, path):
    devices = pfets(built[path])
    for bit in BITS:
        diodes = [device for device in devices
                  if device[1] == f"d{bit}" and {device[0], device[2]} == {f"d{bit}", f"b{bit}"}]
        assert len(diodes) == 1, (bit, diodes)
        assert diodes[0][3] == f"b{bit}", diodes[0]
        size = dict(re.findall(r"(?i)\b([wl])=([0-9.]+)", diodes[0][4]))
        assert {key.lower(): float(value) for key, value in size.items()} == {"w": 0.42, "l": 0.15}


# -----------------------------------------------------------------------------
# Off drains near vdd, and leakage only, from the extracted cell
# -----------------------------------------------------------------------------
DECK = """\
* ref_trim alone at codes 0 and 15, tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}
.include {netlist}
.temp 27
vdd    vdd    0      1.8
vtrim  trim   0      0
rp2    p2     0      1
xcell  p2 trim trim trim trim vdd 0 ref_trim
.control
set num_threads=1
op
print v(xcell.d0) v(xcell.d1) v(xcell.d2) v(xcell.d3) i(vdd)
alter vtrim dc = 1.8
op
print i(vdd)
quit
.endc
.end
"""
FILES = ("continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
         "continuous/models_global", "continuous/models_fet", "continuous/models_diodes",
         "continuous/models_resistors", "continuous/models_capacitors", "corners/tt",
         "rescap/res_typical__cap_typical")


def test_off_drains_sit_near_vdd(built, tmp_path):
    includes = []
    for name in FILES:
        path = KIT / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: the check needs the kit")
        includes.append(f".include {path}")
    deck = tmp_path / "bias.sp"
    deck.write_text(DECK.format(includes="\n".join(includes), netlist=ROOT / NETLISTS[1]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    values = re.findall(r"(?m)^(v\(xcell\.d\d\)|i\(vdd\)) = (\S+)$", done.stdout)
    assert len(values) == 6, done.stdout
    drains = [float(value) for name, value in values[:4]]
    # every unit off: each drain within 0.3 V of vdd, on the switches' leakage
    assert all(1.5 < volts < 1.8 for volts in drains), drains
    # off and on: nothing beyond leakage from vdd
    assert abs(float(values[4][1])) < 10e-9 and abs(float(values[5][1])) < 10e-9, values
