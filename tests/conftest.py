# =============================================================================
# conftest.py    Make targets run at the four corners
# =============================================================================
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [("tt", 27, 1.8), ("ss", 85, 1.71), ("ss", 0, 1.71), ("ff", 0, 1.89)]
IDS = [f"{process}_{temp}C" for process, temp, _ in CORNERS]


def figures_at_corners(target, prefix="", corners=CORNERS):
    """{corner: {name: value}} from ``make -s TARGET`` at each corner.

    A corner is (process, temperature, supply) and may add the kit's resistor
    and capacitor set (typical, high or low) as a fourth entry. UGARO_JOBS
    caps the runs at once, one for each corner by default.
    """
    # shared prerequisites first, so that the parallel runs do not race to build them
    done = subprocess.run(["make", "-s", "netlist", "extract"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr

    def run(corner):
        process, temp, vdd, *rescap = corner
        command = ["make", "-s", target, f"CORNER={process}", f"TEMP={temp}", f"VDD={vdd}"]
        command += [f"RESCAP={value}" for value in rescap]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        return {name: float(value) for name, value in re.findall(rf"(?m)^{prefix}(\w+) = (\S+)$", done.stdout)}

    jobs = int(os.environ.get("UGARO_JOBS", len(corners)))
    with ThreadPoolExecutor(max(1, min(jobs, len(corners)))) as pool:
        return dict(zip(corners, pool.map(run, corners)))


MAGIC_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"


def magic_extract_figures():
    """({layer: ohm per square}, {contact types: ohm per cut}) of the typical
    extraction style in the kit's Magic technology file."""
    if not MAGIC_TECH.is_file():
        raise AssertionError(f"{MAGIC_TECH} is missing: the check needs the kit's Magic technology file")
    text = MAGIC_TECH.read_text()
    extract = text[re.search(r"(?m)^extract", text).start():]
    typical = extract[:re.search(r"(?m)^variants \(hrhc\)", extract).start()]
    resist = {layer: float(value) / 1000 for layer, value in re.findall(r"(?m)^\s*resist \(?([^)\s]+)\)?/\w+\s+(\d+)", typical)}
    contacts = {kind: float(value) / 1000 for kind, value in re.findall(r"(?m)^\s*contact ([\w,]+)\s+(\d+)", typical)}
    return resist, contacts
