# =============================================================================
# trimbench.py    Production trim search testbench
# =============================================================================
"""Trim search on the whole macro, as the tester does it.

The tester measures the output noise power in both Dicke states at all 16
codes at 1.80 V and 27 C, with the corner's process and mismatch sample. The
table is handed to ``python -m ugaro.trim``, and the code that it picks is
then held at the corner's own supply and temperature. Where the corner is the
tester condition (tt), one sweep serves both.

The trim units sit in parallel at p2t, the port of ref_trim. With the macro
cut there, the cell is a one-port of admittance Y = G + jB that makes its own
thermal noise, and the output noise at each frequency is

    P = (a + b G + c B + d |Y|^2) / |Y + Y_in|^2

where Y_in is the rest of the macro, rw_ref included, seen from p2t. The
reference state is simulated at code 0, at each bit alone and at code 15. An
.ac run at each of these codes drives a series source at the cut, which gives
Y and Y_in at once, and the six noise runs fit a, b, c and d by least squares
with two equations to spare. Every other code takes Y(0) plus the steps
Y(bit) - Y(0) of its bits, and the interaction that the extracted coupling
between the units adds (about 0.5 percent of Y), taken from ref_trim alone in
a deck of its own at every code. ``--reference all`` simulates every code
directly.

In the antenna state M_ref shorts the reference end, so the code moves the
antenna power by about 1e-4 dB from code 0 to 15 (tt, all codes), against a
step of about 0.01 dB a code in the reference state. The antenna state is
therefore simulated at codes 0 and 15 and taken on the line between them;
``--antenna all`` simulates it at every code.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP. By hand the same values are given
as options.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import BAND, LOAD_OHMS, measure, trim

ROOT = Path(__file__).resolve().parent.parent
TESTER_VDD = 1.80
TESTER_TEMP = 27.0
POINTS = 21
CODES = range(16)
BITS = 4
UNTRIMMED = 8

# reference codes simulated by default: code 0, each bit alone and code 15
FIT_CODES = (0, 1, 2, 4, 8, 15)
# codes at which the antenna state is simulated; the others lie on the line
ANTENNA_ENDS = (CODES[0], CODES[-1])
RESULTS = ("antenna", "reference", "probe", "cell")

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# supplies and controls, shared with the model bench
CONTROLS = """\
vdd    vdd    0      {vdd}
ibias  vdd    ibias  100u
vdk    dk     0      0
rdk    dk     dicke  100
vhot   hk     0      0
rhot   hk     hot    100
ven    ek     0      {vdd}
ren    ek     en     100
vxk    xk     0      0
rxk    xk     ext    100
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
vt3    tk3    0      0
rt3    tk3    trim3  100
"""

DECK = """\
* trim search, {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ugaro.spice"

* macro with ref_trim's port cut from rw_ref
{probe}
* supplies and controls
{controls}
* matched loads at the pads, at the die temperature
vs     src    0      dc 0 ac 1
rsrc   src    pad    50
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 p2t p2cut vsw ugaro_probe
clp    outp   0      0.3p
cln    outn   0      0.3p

* series source at the cut, a short until an .ac run drives it
vprobe p2t    p2cut  dc 0 ac 0

"""

# ref_trim alone, fed by a current source, for the units' interaction
CELL_DECK = """\
* ref_trim alone, {corner}
.include "{header}"
.include "{netlist}"

* supplies and controls
{controls}
icell  0      p2     dc 0 ac 1
xcell  p2 trim0 trim1 trim2 trim3 vdd 0 ref_trim

"""

# analyses, one thread, noise as PSD and full digits
CONTROL = """\
.control
set num_threads=1
set sqrnoise
set wr_vecnames
set wr_singlescale
set numdgt=10
{body}
quit
.endc
.end
"""

PHASE = """\
alterparam vdd={vdd}
reset
option temp={temp}
"""

CODE = """\
alter vt0 dc = {bit0}
alter vt1 dc = {bit1}
alter vt2 dc = {bit2}
alter vt3 dc = {bit3}
"""

STATE = """\
alter vdk dc = {dicke}
noise v(outp,outn) vs lin {points} {low} {high}
setplot previous
wrdata {folder}/{phase}_{state}_{code}.txt onoise_spectrum
"""

# The pad source is silenced so that the series source alone drives the
# loop. Its current enters ref_trim at p2cut and leaves the rest of the
# macro at p2t, both taken against vss_sw, the cell's return.
PROBE = """\
alter vdk dc = {dicke}
alter vs acmag = 0
alter vprobe acmag = 1
ac lin {points} {low} {high}
let current = i(vprobe)
let cell = v(p2cut) - v(vsw)
let rest = v(p2t) - v(vsw)
wrdata {folder}/{phase}_probe_{code}.txt current cell rest
alter vprobe acmag = 0
alter vs acmag = 1
"""

CELL = """\
ac lin {points} {low} {high}
let admittance = 1 / v(p2)
wrdata {folder}/{phase}_cell_{code}.txt admittance
"""


def probe_copies(text):
    """ugaro_input and ugaro of the macro's top level again, as
    ugaro_input_probe and ugaro_probe, with ref_trim's port on a node p2cut
    of its own and p2t, p2cut and vss_sw brought out as pins."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    def block(name):
        starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
        if len(starts) != 1:
            raise ValueError(f"spice/ugaro.spice holds {len(starts)} definitions of {name}")
        end = next(index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends"))
        return lines[starts[0]:end + 1]

    def swap(body, test, change, what):
        found = [index for index, line in enumerate(body) if line.split() and test(line.split())]
        if len(found) != 1:
            raise ValueError(f"spice/ugaro.spice: {len(found)} lines hold {what}")
        body[found[0]] = change(body[found[0]].split())

    pins = ["p2t", "p2cut", "vss_sw"]
    feed = block("ugaro_input")
    feed[0] = " ".join([".subckt", "ugaro_input_probe"] + feed[0].split()[2:] + pins)
    swap(feed, lambda words: words[:2] == ["rw_ref", "p2f"] and words[2] == "p2t",
         lambda words: " ".join(words), "rw_ref from p2f to p2t")
    swap(feed, lambda words: words[0] == "xtrim" and words[1] == "p2t" and words[-2:] == ["vss_sw", "ref_trim"],
         lambda words: " ".join([words[0], "p2cut"] + words[2:]), "xtrim between p2t and vss_sw")
    feed[-1] = ".ends ugaro_input_probe"

    macro = block("ugaro")
    macro[0] = " ".join([".subckt", "ugaro_probe"] + macro[0].split()[2:] + pins)
    swap(macro, lambda words: words[0] == "xin" and words[-1] == "ugaro_input",
         lambda words: " ".join(words[:-1] + pins + ["ugaro_input_probe"]), "xin of ugaro_input")
    macro[-1] = ".ends ugaro_probe"
    return "\n".join(feed + [""] + macro) + "\n"


def phases_of(vdd, temp):
    """(name, volts, celsius) of each sweep; at the tester's own condition
    one sweep serves both."""
    if math.isclose(vdd, TESTER_VDD) and math.isclose(temp, TESTER_TEMP):
        return [("tester", TESTER_VDD, TESTER_TEMP)]
    return [("tester", TESTER_VDD, TESTER_TEMP), ("corner", vdd, temp)]


def trim_pins(code, volts):
    return CODE.format(**{f"bit{bit}": volts * ((code >> bit) & 1) for bit in range(BITS)})


def write_deck(folder, header, netlist, corner, phases, reference_codes=FIT_CODES, antenna_codes=ANTENNA_ENDS):
    sweep = {"points": POINTS, "low": BAND[0], "high": BAND[1], "folder": folder}
    body = ""
    for phase, volts, celsius in phases:
        body += PHASE.format(vdd=volts, temp=celsius)
        for code in CODES:
            if code not in reference_codes and code not in antenna_codes:
                continue
            body += trim_pins(code, volts)
            if code in antenna_codes:
                body += STATE.format(dicke=0, state="antenna", code=code, phase=phase, **sweep)
            if code in reference_codes:
                body += STATE.format(dicke=volts, state="reference", code=code, phase=phase, **sweep)
            if code in FIT_CODES:
                body += PROBE.format(dicke=volts, code=code, phase=phase, **sweep)
    probe = probe_copies((ROOT / "spice/ugaro.spice").read_text())
    deck = DECK.format(corner=corner, header=header, netlist=netlist, root=ROOT, controls=CONTROLS, probe=probe)
    deck += CONTROL.format(body=body)
    path = Path(folder) / "trim.sp"
    path.write_text(deck)
    return path


def write_cell_deck(folder, header, netlist, corner, phases):
    sweep = {"points": POINTS, "low": BAND[0], "high": BAND[1], "folder": folder}
    body = ""
    for phase, volts, celsius in phases:
        body += PHASE.format(vdd=volts, temp=celsius)
        for code in CODES:
            body += trim_pins(code, volts) + CELL.format(phase=phase, code=code, **sweep)
    deck = CELL_DECK.format(corner=corner, header=header, netlist=netlist, controls=CONTROLS)
    deck += CONTROL.format(body=body)
    path = Path(folder) / "cell.sp"
    path.write_text(deck)
    return path


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=deck.parent)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        raise SystemExit(f"trimbench: ngspice failed, see {log}")


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
def band_dbm(frequency, psd):
    return measure.dbm(measure.band_power(frequency, psd, *BAND), LOAD_OHMS)


def read_noise(path):
    return measure.read_wrdata(path, ["frequency", "onoise_spectrum"])


def same_points(path, frequency, points):
    if len(points) != len(frequency) or not np.allclose(points, frequency, rtol=1e-9, atol=0):
        raise ValueError(f"{path}: its frequencies are not those of the noise runs")


def step_sum(admittances, code):
    """Y(0) plus the step of each set bit."""
    return admittances[0] + sum(admittances[1 << bit] - admittances[0] for bit in range(BITS) if code >> bit & 1)


class Fit:
    """The one-port noise form at each frequency, fitted to the simulated
    reference codes."""

    def __init__(self, frequency, powers, admittances, rest):
        self.frequency = frequency
        self.rest = rest
        rows = []
        for code in FIT_CODES:
            # each equation is scaled by its own left side, so residuals are relative
            y = admittances[code]
            scale = 1.0 / (powers[code] * np.abs(y + rest) ** 2)
            rows.append(np.stack([scale, scale * y.real, scale * y.imag, scale * np.abs(y) ** 2], axis=-1))
        system = np.stack(rows, axis=1)
        self.coefficients = np.empty((len(frequency), 4))
        self.residual = 0.0
        for point in range(len(frequency)):
            # columns to unit norm, since G and |Y|^2 differ by four decades
            norms = np.linalg.norm(system[point], axis=0)
            solution, _, rank, _ = np.linalg.lstsq(system[point] / norms, np.ones(len(FIT_CODES)), rcond=None)
            if rank < 4:
                raise ValueError(f"the fit at {frequency[point]:g} Hz is singular")
            solution = solution / norms
            self.coefficients[point] = solution
            self.residual = max(self.residual, float(np.max(np.abs(system[point] @ solution - 1.0))))

    def power(self, y):
        a, b, c, d = self.coefficients.T
        return (a + b * y.real + c * y.imag + d * np.abs(y) ** 2) / np.abs(y + self.rest) ** 2


def phase_powers(folder, phase):
    """{code: (antenna dBm, reference dBm)} and the fit's checks.

    A reference code that was not simulated comes from the fit, at Y(0) plus
    its bits' steps plus the interaction of ref_trim alone. An antenna code
    that was not simulated lies on the line between its nearest simulated
    codes."""
    folder = Path(folder)
    frequency = None
    reference = {}
    for code in CODES:
        path = folder / f"{phase}_reference_{code}.txt"
        if path.is_file():
            points, psd = read_noise(path)
            if frequency is None:
                frequency = points
            same_points(path, frequency, points)
            reference[code] = psd
    missing = [code for code in FIT_CODES if code not in reference]
    if missing:
        raise FileNotFoundError(f"{folder}: no {phase} reference run at codes {missing}")

    admittances, rests = {}, []
    for code in FIT_CODES:
        path = folder / f"{phase}_probe_{code}.txt"
        points, current, cell, rest = measure.read_wrdata(path, ["frequency", "current", "cell", "rest"])
        same_points(path, frequency, points)
        admittances[code] = current / cell
        rests.append(-current / rest)
    rest = rests[0]

    lone = {}
    for code in CODES:
        path = folder / f"{phase}_cell_{code}.txt"
        points, lone[code] = measure.read_wrdata(path, ["frequency", "admittance"])
        same_points(path, frequency, points)

    fit = Fit(frequency, reference, admittances, rest)
    levels = {}
    for code in CODES:
        if code in reference:
            levels[code] = band_dbm(frequency, reference[code])
        else:
            y = step_sum(admittances, code) + lone[code] - step_sum(lone, code)
            levels[code] = band_dbm(frequency, fit.power(y))

    # code 15 again, from its bits
    summed = step_sum(admittances, CODES[-1]) + lone[CODES[-1]] - step_sum(lone, CODES[-1])
    checks = {"fit_residual_db": 10 * math.log10(1 + fit.residual),
              "code15_fit_err_db": band_dbm(frequency, fit.power(summed)) - levels[CODES[-1]],
              "rest_spread": max(float(np.max(np.abs(other / rest - 1))) for other in rests)}

    antenna = {}
    for code in CODES:
        path = folder / f"{phase}_antenna_{code}.txt"
        if path.is_file():
            points, psd = read_noise(path)
            same_points(path, frequency, points)
            antenna[code] = band_dbm(frequency, psd)
    if CODES[0] not in antenna or CODES[-1] not in antenna:
        raise FileNotFoundError(f"{folder}: no {phase} antenna run at code {CODES[0]} or {CODES[-1]}")
    known = sorted(antenna)
    for code in CODES:
        if code not in antenna:
            low = max(step for step in known if step < code)
            high = min(step for step in known if step > code)
            antenna[code] = antenna[low] + (antenna[high] - antenna[low]) * (code - low) / (high - low)
    return {code: (antenna[code], levels[code]) for code in CODES}, checks


def null_code(imbalances):
    """Fractional code where the imbalance crosses zero.

    The first change of sign is interpolated linearly. Where the imbalance
    keeps one sign over every code, the line through the two codes at the end
    nearer zero is extended past that end, so the figure says how far outside
    the range the null lies. An imbalance that does not move at that end has
    no null, which is an error.
    """
    values = [float(value) for value in imbalances]
    if len(values) != len(CODES):
        raise ValueError(f"{len(values)} imbalances for {len(CODES)} codes")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"imbalances are not all finite: {values}")
    for code in CODES[:-1]:
        low, high = values[code], values[code + 1]
        if low == 0:
            return float(code)
        if low * high < 0:
            return code + low / (low - high)
    if values[-1] == 0:
        return float(CODES[-1])

    # no crossing: extend the end segment nearer zero
    if abs(values[0]) <= abs(values[-1]):
        end, step = CODES[0], values[1] - values[0]
    else:
        end, step = CODES[-1], values[-1] - values[-2]
    if step == 0:
        raise ValueError(f"the imbalance does not move at code {end}, so it has no null")
    return end - values[end] / step


def run_tool(csv_path):
    done = subprocess.run([sys.executable, "-m", "ugaro.trim", str(csv_path)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ugaro.trim failed: {done.stderr.strip()}")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if set(found) != {"code", "imbalance_db"}:
        raise RuntimeError(f"ugaro.trim printed no code and imbalance: {done.stdout!r}")
    return int(found["code"]), float(found["imbalance_db"])


def corner_parser(prog):
    """Options of a command bench, defaulting to the SIGNOFF_ variables."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "by hand"))
    return parser


def corner_arguments(parser, argv, names=("header", "netlist", "dir", "vdd", "temp")):
    args = parser.parse_args(argv)
    missing = [name for name in names if getattr(args, name) in (None, "")]
    if missing:
        parser.error(f"missing {', '.join(missing)} (options or SIGNOFF_ variables)")
    return args


def main(argv=None):
    parser = corner_parser("python -m ugaro.trimbench")
    parser.add_argument("--reference", choices=("bits", "all"), default="bits",
                        help="codes at which the reference state is simulated")
    parser.add_argument("--antenna", choices=("ends", "all"), default="ends",
                        help="codes at which the antenna state is simulated")
    args = corner_arguments(parser, argv)

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for result in RESULTS:
        for stale in folder.glob(f"*_{result}_*.txt"):
            stale.unlink()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    phases = phases_of(args.vdd, args.temp)
    reference_codes = CODES if args.reference == "all" else FIT_CODES
    antenna_codes = CODES if args.antenna == "all" else ANTENNA_ENDS
    run_ngspice(write_deck(folder, header, netlist, args.corner, phases, reference_codes, antenna_codes))
    run_ngspice(write_cell_deck(folder, header, netlist, args.corner, phases))

    # tester table and the production pick
    sweeps = {phase: phase_powers(folder, phase) for phase, _, _ in phases}
    tester = sweeps["tester"][0]
    table = folder / "tester.csv"
    trim.write_table(table, [(code, antenna, reference) for code, (antenna, reference) in tester.items()])
    code, tester_imbalance = run_tool(table)

    # held code at the corner's supply and temperature
    corner = sweeps.get("corner", sweeps["tester"])[0]
    imbalances = [corner[step][1] - corner[step][0] for step in CODES]
    slope = (imbalances[-1] - imbalances[0]) / (len(imbalances) - 1)

    print(f"imbalance_db = {abs(imbalances[code]):.6f}")
    print(f"untrimmed_db = {abs(imbalances[UNTRIMMED]):.6f}")
    print(f"code = {code}")
    print(f"tester_imbalance_db = {tester_imbalance:.6f}")
    for step in CODES:
        print(f"code{step}_db = {imbalances[step]:.6f}")
    print(f"slope_db = {slope:.6f}")
    print(f"null_code = {null_code(imbalances):.3f}")

    # the null's move from the tester condition to the corner's own, with
    # the code held; zero at tt, where the two coincide
    tester_null = null_code([tester[step][1] - tester[step][0] for step in CODES])
    print(f"tester_null_code = {tester_null:.3f}")
    print(f"null_drift_codes = {null_code(imbalances) - tester_null:.3f}")
    print(f"monotonic = {int(all(b > a for a, b in zip(imbalances, imbalances[1:])) or all(b < a for a, b in zip(imbalances, imbalances[1:])))}")
    checks = [checks for _, checks in sweeps.values()]
    print(f"fit_residual_db = {max(check['fit_residual_db'] for check in checks):.2e}")
    print(f"code15_fit_err_db = {max((check['code15_fit_err_db'] for check in checks), key=abs):.2e}")
    print(f"rest_spread = {max(check['rest_spread'] for check in checks):.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
