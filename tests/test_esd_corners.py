# =============================================================================
# test_esd_corners.py    ESD zap at the four corners, plain ngspice
# =============================================================================
"""Stand-in for the esd row, which signoff does not run on this unpowered
bench. The zap deck runs through ``make bench-esd`` with the kit's process
sections (typical resistors and capacitors) and each corner's temperature."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMIT_V = 4.0
CORNERS = [("tt", 27, 1.8), ("ss", 85, 1.71), ("ss", 0, 1.71), ("ff", 0, 1.89)]


def zap(corner):
    process, temp, vdd = corner
    done = subprocess.run(["make", "-s", "bench-esd", f"CORNER={process}", f"TEMP={temp}", f"VDD={vdd}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^esd\.(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def results():
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        return dict(zip(CORNERS, pool.map(zap, CORNERS)))


@pytest.mark.parametrize("corner", CORNERS, ids=[f"{p}_{t}C" for p, t, _ in CORNERS])
def test_pad_peak_within_limit(results, corner):
    figures = results[corner]
    for name in ("vpad_peak_v", "dup_drop_v", "vpad_neg_v"):
        assert name in figures, f"{name} was not printed"
    assert 0 < figures["vpad_peak_v"] <= LIMIT_V
    assert 0 < figures["dup_drop_v"] < figures["vpad_peak_v"]
    assert figures["vpad_neg_v"] < 0
