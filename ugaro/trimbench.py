# =============================================================================
# trimbench.py    Production trim search testbench
# =============================================================================
"""Trim search on the whole macro, as the tester does it.

Output noise powers in both Dicke states are simulated for all 16 codes at the
tester condition (1.80 V, 27 C) with the corner's process and mismatch sample,
written as a tester CSV and handed to ``python -m ugaro.trim``. The code that
the tool picks is then held, and the imbalance is simulated again at the
corner's own supply and temperature.

In the antenna state M_ref shorts the reference end, so the code moves the
antenna power by about 1e-4 dB from code 0 to 15 (tt, all codes), against a
step of about 0.01 dB a code in the reference state. The antenna state is
therefore simulated at codes 0 and 15 of each phase and taken on the line
between them for the other codes, which halves the bench's noise runs;
``--antenna all`` simulates it at every code, and
tests/test_trim_search.py compares the two at tt.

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

from . import BAND, LOAD_OHMS, measure, trim

ROOT = Path(__file__).resolve().parent.parent
TESTER_VDD = 1.80
TESTER_TEMP = 27.0
POINTS = 21
CODES = range(16)
UNTRIMMED = 8

# -----------------------------------------------------------------------------
# Deck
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

* supplies and controls
{controls}
* matched loads at the pads, at the die temperature
vs     src    0      dc 0 ac 1
rsrc   src    pad    50
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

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

# codes at which the antenna state is simulated; the others lie on the line
ANTENNA_ENDS = (CODES[0], CODES[-1])


def write_deck(folder, header, netlist, corner, vdd, temp, antenna_codes=ANTENNA_ENDS):
    phases = ""
    for phase, volts, celsius in (("tester", TESTER_VDD, TESTER_TEMP), ("corner", vdd, temp)):
        phases += PHASE.format(vdd=volts, temp=celsius)
        for code in CODES:
            phases += CODE.format(**{f"bit{bit}": volts * ((code >> bit) & 1) for bit in range(4)})
            states = [("antenna", 0)] if code in antenna_codes else []
            for state, dicke in states + [("reference", volts)]:
                phases += STATE.format(dicke=dicke, state=state, code=code, points=POINTS, low=BAND[0],
                                       high=BAND[1], folder=folder, phase=phase)
    deck = DECK.format(corner=corner, header=header, netlist=netlist, root=ROOT, controls=CONTROLS)
    deck += CONTROL.format(body=phases)
    path = Path(folder) / "trim.sp"
    path.write_text(deck)
    return path


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
def band_dbm(path):
    frequency, psd = measure.read_wrdata(path, ["frequency", "onoise_spectrum"])
    return measure.dbm(measure.band_power(frequency, psd, *BAND), LOAD_OHMS)


def powers(folder, phase):
    """{code: (antenna dBm, reference dBm)}; an antenna code that was not
    simulated lies on the line between its nearest simulated codes."""
    folder = Path(folder)
    antenna = {code: band_dbm(path) for code in CODES
               if (path := folder / f"{phase}_antenna_{code}.txt").is_file()}
    if CODES[0] not in antenna or CODES[-1] not in antenna:
        raise FileNotFoundError(f"{folder}: no {phase} antenna run at code {CODES[0]} or {CODES[-1]}")
    known = sorted(antenna)
    for code in CODES:
        if code not in antenna:
            low = max(step for step in known if step < code)
            high = min(step for step in known if step > code)
            antenna[code] = antenna[low] + (antenna[high] - antenna[low]) * (code - low) / (high - low)
    return {code: (antenna[code], band_dbm(folder / f"{phase}_reference_{code}.txt")) for code in CODES}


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
    parser.add_argument("--antenna", choices=("ends", "all"), default="ends",
                        help="codes at which the antenna state is simulated")
    args = corner_arguments(parser, argv)

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*_antenna_*.txt"):
        stale.unlink()
    codes = CODES if args.antenna == "all" else ANTENNA_ENDS
    deck = write_deck(folder, Path(args.header).resolve(), Path(args.netlist).resolve(), args.corner, args.vdd,
                      args.temp, codes)
    log = folder / "trim.log"
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        raise SystemExit(f"trimbench: ngspice failed, see {log}")

    # tester table and the production pick
    tester = powers(folder, "tester")
    table = folder / "tester.csv"
    trim.write_table(table, [(code, antenna, reference) for code, (antenna, reference) in tester.items()])
    code, tester_imbalance = run_tool(table)

    # held code at the corner's supply and temperature
    corner = powers(folder, "corner")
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
    print(f"monotonic = {int(all(b > a for a, b in zip(imbalances, imbalances[1:])) or all(b < a for a, b in zip(imbalances, imbalances[1:])))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
