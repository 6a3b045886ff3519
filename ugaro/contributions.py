# =============================================================================
# contributions.py    Output noise contributors grouped by block
# =============================================================================
"""Groups the per-device output noise of an ngspice .noise run by block.

``python -m ugaro.contributions RAW`` reads an ASCII raw file written with
``write`` from the spectrum plot of a .noise run with point summaries, and
prints each block's share of the output noise in band, in percent, with the
noise figure that the source share implies.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import BAND, measure


# first match wins
GROUPS = [
    ("source, 50 ohm at 290 K", r"^onoise_rsrc$"),
    ("pad ESD", r"\.xdut\.xin\.(xesd\.|r(esd|d_up|d_dn|w_esd)\w*$)"),
    ("Dicke switches, C_ant and wiring", r"\.xdut\.xin\.(xsw\.|rw_p[12]$)"),
    ("reference end: R_ref, trim", r"\.xdut\.xin\.(xtrim\.|rw_ref$)"),
    ("balun windings", r"\.xdut\.xin\.xbal\."),
    ("pair gate resistance", r"\.xdut\.xamp\.xlna\.rg[12]$"),
    ("input pair M1, M2 and wiring", r"\.xdut\.xamp\.xlna\.(xpair\.|r[sd][12]$)"),
    ("source coils", r"\.xdut\.xamp\.xlna\.xls[12]\."),
    ("mid-node coil", r"\.xdut\.xamp\.xlna\.xlmid\."),
    ("cascode cell: M3, M4, replica, R_ct", r"\.xdut\.xamp\.xlna\.(xcasc\.|rc(o[12]|d[12]|ct|rep)$)"),
    ("load coils", r"\.xdut\.xamp\.xlna\.xld[12]\."),
    ("buffer and bias", r"\.xdut\.xamp\.(xbuf\.|rb(o[12]|op|on|vdd|vss|rep)$)"),
    ("lines of the assembled core", r"\.xdut\.(xin|xamp|xamp\.xlna)\.r(core_\w+|w_inj)$"),
]


def read_raw(path):
    """Vectors of an ASCII raw file: {name: array}."""
    text = Path(path).read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = next(index for index, line in enumerate(text) if line.startswith("Variables:"))
        values_at = next(index for index, line in enumerate(text) if line.startswith("Values:"))
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in text[start + 1:start + 1 + count]]
    numbers = [word for line in text[values_at + 1:] for word in line.split()]
    if not numbers or len(numbers) % (count + 1):
        raise ValueError(f"{path} holds {len(numbers)} values, not whole points of {count} vectors")
    table = np.array([float(word) for word in numbers]).reshape(-1, count + 1)[:, 1:]
    return dict(zip(names, table.T))


def group(vectors):
    frequency = vectors["frequency"]
    total = measure.band_power(frequency, vectors["onoise_spectrum"], *BAND)
    # Only a device's summed noise counts; its parts carry a suffix after the model name
    devices = {name: values for name, values in vectors.items()
               if name.startswith("onoise") and name != "onoise_spectrum"
               and not re.search(r"__\w+\.\w+$|_(thermal|1overf|shot|flicker)$", name)}
    shares = {label: 0.0 for label, _ in GROUPS}
    shares["other"] = 0.0
    for name, values in devices.items():
        if np.all(values == 0):
            continue
        label = next((label for label, pattern in GROUPS if re.search(pattern, name)), "other")
        shares[label] += measure.band_power(frequency, values, *BAND)
    if abs(sum(shares.values()) / total - 1) > 0.01:
        raise ValueError(f"the device shares add up to {sum(shares.values()) / total:.3f} of the total")
    return {label: 100 * power / total for label, power in shares.items()}, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugaro.contributions")
    parser.add_argument("raw")
    args = parser.parse_args(argv)
    try:
        shares, _ = group(read_raw(args.raw))
    except (ValueError, KeyError) as error:
        print(f"ugaro.contributions: error: {error}", file=sys.stderr)
        return 2
    for label, share in shares.items():
        print(f"{share:6.1f} %  {label}")
    print(f"noise figure implied by the source share: {10 * math.log10(100 / shares[GROUPS[0][0]]):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
