# =============================================================================
# post.py    Figures from the testbench output files
# =============================================================================
"""Turns what a testbench deck wrote with wrdata into its printed figures.

``python -m ugaro.post BENCH [FOLDER]`` reads the files of one run from FOLDER,
or from SIGNOFF_DIR when signoff runs it, and prints ``name = value`` lines.
Any missing file, unreadable line or failed check exits non-zero.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import BAND, LOAD_OHMS, measure

SOURCE_OHMS = 50.0
SOURCE_KELVIN = 290.0
PORT_OHMS = (50.0, 100.0)

# Dicke transient: clock edges of 1 ns every 50 ns from 50 ns, and each
# window starts after the blanking time that follows an edge
TONE_HZ = 1.4e9
TONE_EMF = 6.3246e-3
EDGE_S = 1e-9
BLANKING_S = 20e-9
HALF_PERIOD_S = 50e-9
ANTENNA_WINDOWS = tuple((edge + EDGE_S + BLANKING_S, edge + HALF_PERIOD_S) for edge in (100e-9, 200e-9))
REFERENCE_WINDOWS = tuple((edge + EDGE_S + BLANKING_S, edge + HALF_PERIOD_S) for edge in (150e-9, 250e-9))
SETTLING_EDGES = (100e-9, 150e-9, 200e-9, 250e-9)
SETTLED_S = 10e-9


# -----------------------------------------------------------------------------
# Noise figure
# -----------------------------------------------------------------------------
def noise(folder):
    frequency, total, referred, source = measure.read_wrdata(
        folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_rsrc"])
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if not inside.any():
        raise ValueError("noise.txt holds no point inside the band")
    error = measure.check_source_share(source[inside], total[inside], referred[inside], SOURCE_OHMS, SOURCE_KELVIN)
    figure = measure.noise_figure_db(total[inside], source[inside])
    reference_frequency, reference = measure.read_wrdata(folder / "noise_ref.txt", ["frequency", "onoise_spectrum"])
    return {"nf_db": measure.worst(figure, "max"), "source_share_error": error,
            "output_ant_dbm": measure.dbm(measure.band_power(frequency, total, *BAND), LOAD_OHMS),
            "output_ref_dbm": measure.dbm(measure.band_power(reference_frequency, reference, *BAND), LOAD_OHMS)}


# -----------------------------------------------------------------------------
# Mixed-mode stability
# -----------------------------------------------------------------------------
def _two_port(folder, state):
    frequency, pad_a, out_a = measure.read_wrdata(folder / f"{state}_port1.txt", ["frequency", "v(pad)", "v(outp)-v(outn)"])
    check, pad_b, out_b = measure.read_wrdata(folder / f"{state}_port2.txt", ["frequency", "v(pad)", "v(outp)-v(outn)"])
    if frequency.shape != check.shape or not np.allclose(frequency, check, rtol=1e-9):
        raise ValueError(f"the two {state} runs were not taken at the same frequencies")
    z = measure.z_from_drives(pad_a, out_a, pad_b, out_b, 1.0, 1.0)
    return measure.s_from_z(z, PORT_OHMS)


def stability(folder):
    figures = {}
    for state in ("ant", "ref"):
        s = _two_port(folder, state)
        figures[f"k_min_{state}"] = measure.worst(measure.rollett_k(s), "min")
        figures[f"delta_max_{state}"] = measure.worst(measure.delta_magnitude(s), "max")
        figures[f"mu_min_{state}"] = measure.worst(measure.mu_factor(s), "min")
    return figures


# -----------------------------------------------------------------------------
# Dicke transient
# -----------------------------------------------------------------------------
def tran(folder):
    time, differential, _ = measure.read_wrdata(folder / "tran.txt", ["time", "v(outp)-v(outn)", "v(dicke)"])

    def gains(windows):
        return [20 * math.log10(2 * measure.tone_amplitude(time, differential, TONE_HZ, start, stop) / TONE_EMF)
                for start, stop in windows]

    antenna, reference = gains(ANTENNA_WINDOWS), gains(REFERENCE_WINDOWS)

    # settling after each edge, to 0.1 percent of the antenna-state tone
    tolerance = 1e-3 * TONE_EMF * 10 ** (measure.worst(antenna, "min") / 20) / 2
    settling = [measure.settling_time(time, differential, TONE_HZ, edge + EDGE_S, edge + HALF_PERIOD_S,
                                      edge + HALF_PERIOD_S - SETTLED_S, tolerance)
                for edge in SETTLING_EDGES]
    return {"gain_ant_db": measure.worst(antenna, "min"),
            "gain_ref_db": measure.worst(reference, "max"),
            "contrast_db": measure.worst(antenna, "min") - measure.worst(reference, "max"),
            "settle_ns": measure.worst(settling, "max") * 1e9}


BENCHES = {"noise": noise, "stability": stability, "tran": tran}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugaro.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except ValueError as error:
        print(f"ugaro.post: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
