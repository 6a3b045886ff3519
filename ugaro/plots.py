# =============================================================================
# plots.py    Datasheet curves from the testbench runs
# =============================================================================
"""Writes the datasheet's PNG curves.

The band curves and the Dicke transient come from ``make sim`` at tt, 27 C,
1.8 V (build/sim), and the trim curves from the trim runs of
``signoff run signoff/ugaro.toml`` (build/signoff/ugaro/spec/trim). Every
curve is from the schematic, and each plot names its run in its title.
"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build/sim/tt_27C_1.8V"
TRIM = ROOT / "build/signoff/ugaro/spec/trim"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def _figure(title):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    return figure, axes


def band(out):
    frequency, gain, s11, reference = measure.read_wrdata(SIM / "ac/ac.txt", ["frequency", "ac1.gain_ant", "ac1.s11", "gain_ref"])
    noise_frequency, total, _, source = measure.read_wrdata(
        SIM / "noise/noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_rsrc"])
    figure, axes = _figure("Gain, S11 and NF, antenna state (schematic, make sim, tt 27 C 1.8 V)")
    axes.plot(frequency / 1e9, gain, label="gain 2|Vod|/|Vs| (dB)")
    axes.plot(frequency / 1e9, gain - reference, label="isolation (dB)")
    axes.plot(frequency / 1e9, s11, label="S11 (dB)")
    axes.plot(noise_frequency / 1e9, measure.noise_figure_db(total, source), label="NF (dB)")
    axes.set_xlabel("frequency (GHz)")
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "band.png")


def trim(out):
    figure, axes = _figure("Imbalance against trim code at the corner, sample 1 (schematic, signoff run)")
    for corner in CORNERS:
        log = TRIM / f"{corner}_sample_1" / "command.log"
        text = log.read_text()
        steps = [float(re.search(rf"(?m)^code{code}_db = (\S+)$", text)[1]) for code in range(16)]
        axes.plot(range(16), steps, marker="o", markersize=3, label=corner)
    axes.axhline(0.1, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(-0.1, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("P_ref / P_ant (dB)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "trim.png")


def dicke(out):
    time, differential, dicke_pin = measure.read_wrdata(SIM / "tran/tran.txt", ["time", "v(outp)-v(outn)", "v(dicke)"])
    figure, axes = _figure("Dicke transient, -40 dBm at 1.4 GHz (schematic, make sim, tt 27 C 1.8 V)")
    axes.plot(time * 1e9, differential * 1e3, linewidth=0.4, label="outp - outn (mV)")
    axes.plot(time * 1e9, dicke_pin * 20, linewidth=0.8, label="dicke (x 20 mV/V)")
    axes.set_xlabel("time (ns)")
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "dicke.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugaro.plots")
    parser.add_argument("--out", default=ROOT / "doc/figures")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    band(out)
    trim(out)
    dicke(out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
