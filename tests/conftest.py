# =============================================================================
# conftest.py    Make targets run at the four corners
# =============================================================================
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [("tt", 27, 1.8), ("ss", 85, 1.71), ("ss", 0, 1.71), ("ff", 0, 1.89)]
IDS = [f"{process}_{temp}C" for process, temp, _ in CORNERS]


def figures_at_corners(target, prefix=""):
    """{corner: {name: value}} from ``make -s TARGET`` at each corner."""
    # shared prerequisites first, so that the parallel runs do not race to build them
    done = subprocess.run(["make", "-s", "netlist", "extract"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr

    def run(corner):
        process, temp, vdd = corner
        done = subprocess.run(["make", "-s", target, f"CORNER={process}", f"TEMP={temp}", f"VDD={vdd}"],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        return {name: float(value) for name, value in re.findall(rf"(?m)^{prefix}(\w+) = (\S+)$", done.stdout)}

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        return dict(zip(CORNERS, pool.map(run, CORNERS)))
