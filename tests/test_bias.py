# =============================================================================
# test_bias.py    Pair current and mirror headroom at the four corners
# =============================================================================
"""The bias bench through ``make bench-bias`` on the kit's process sections
(typical resistors and capacitors) at each corner's supply and temperature."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [("tt", 27, 1.8), ("ss", 85, 1.71), ("ss", 0, 1.71), ("ff", 0, 1.89)]
IDS = [f"{process}_{temp}C" for process, temp, _ in CORNERS]
TRACKING = 0.10


def bias(corner):
    process, temp, vdd = corner
    done = subprocess.run(["make", "-s", "bench-bias", f"CORNER={process}", f"TEMP={temp}", f"VDD={vdd}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^bias\.(\w+) = (\S+)$", done.stdout)}


@pytest.fixture(scope="module")
def results():
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        return dict(zip(CORNERS, pool.map(bias, CORNERS)))


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_pair_current_tracks_typical(results, corner):
    typical = results[CORNERS[0]]["pair1_ma"]
    figures = results[corner]
    assert 3.0 < typical < 5.0
    assert abs(figures["pair1_ma"] / typical - 1) <= TRACKING
    assert figures["pair2_ma"] == pytest.approx(figures["pair1_ma"], rel=1e-3)


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_mirrors_above_vdsat(results, corner):
    figures = results[corner]
    assert figures["m10_margin_v"] > 0.1
    assert figures["m12_margin_v"] > 0.03


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_pair_drain_follows_the_replica(results, corner):
    figures = results[corner]
    assert abs(figures["d1_v"] - figures["replica_vds_v"]) < 0.05
