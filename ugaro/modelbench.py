# =============================================================================
# modelbench.py    Macro model bench and trim yield
# =============================================================================
"""Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP; by hand the same values are given
as options."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import BAND, LOAD_OHMS, measure, model, trim, wiring
from .trimbench import CONTROL, CONTROLS, corner_arguments, corner_parser

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/ugaro.osdi"
TESTER = (1.80, 27.0)
POINTS = 21
CODES = range(16)
CENTRE = 8
# die temperatures at which the ext coupling's coefficient is taken (C)
EXT_TEMPERATURES_C = (0.0, 85.0)
SOURCE_OHMS = 50.0
REFERENCE_A = 100e-6
LOAD_FARADS = 0.3e-12
DIE_COUNT = 200
SEED = 7
YIELD_LIMIT_DB = 0.1
# The reference-state input leads with a falling phase, which no all-pass
# section follows exactly, so its excess phase is held more loosely than
# the antenna state's complex error row.
PHASE_TOLERANCE = 0.1

# amplifier source impedances, per side: series R (noiseless), L, and C with
# a 1 Mohm noiseless DC path across it
SOURCES = [("short", 1e-3, 1e-15, 1.0),
           ("resistive", 50.0, 1e-15, 1.0),
           ("inductive", 1e-3, 5e-9, 1.0),
           ("capacitive", 1e-3, 1e-15, 2.4e-12)]
DC_PATH_OHMS = 1e6

# small changes at code 8 for the mismatch sensitivities
CAP_STEP_F = 1e-15
RREF_STEP = 0.01
RON_STEP_OHMS = 0.01
RSWITCH = wiring.spice_numbers(ROOT / "spice/wiring.spice")["rswitch"]

# standby transients: settling, then the window that is averaged
STANDBY_SETTLE_S = 1e-6
STANDBY_STOP_S = 2e-6
# largest gain from the EMF that the model may pass in standby
STANDBY_LEAK = 1e-6


# =============================================================================
# ngspice
# =============================================================================
SWEEP = f"lin {POINTS} {BAND[0]:g} {BAND[1]:g}"
# CPU seconds of each ngspice run, in the run's folder
CPU_LOG = "cpu.txt"


def run_ngspice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with log.open("w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT,
                                   cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with (Path(folder) / CPU_LOG).open("a") as stream:
        stream.write(f"{name} {usage.ru_utime + usage.ru_stime:.2f}\n")
    output = log.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|"
                                         r"Timestep too small|singular matrix", output):
        raise RuntimeError(f"modelbench: ngspice failed on {name}, see {log}")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = ([-+0-9.eE]+)", output)
    if len(found) != 1:
        raise RuntimeError(f"modelbench: {name} printed {len(found)} times")
    return float(found[0])


def bits(code, volts):
    return [volts * ((code >> bit) & 1) for bit in range(4)]


def set_controls(code, reference, volts):
    lines = [f"alter vt{bit} dc = {value:g}" for bit, value in enumerate(bits(code, volts))]
    lines.append(f"alter vdk dc = {volts if reference else 0:g}")
    return "\n".join(lines)


def condition(volts, celsius):
    return f"alterparam vdd={volts:g}\nreset\noption temp={celsius:g}"


# =============================================================================
# Amplifier block
# =============================================================================
AMP = """\
* ugaro_amp block bench, {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ugaro.spice"
vdd    vdd    0      {{vdd}}
ibias  vdd    ibias  100u
ven    en     0      {{vdd}}
venb   enb    0      0

* differential EMF on the centre tap, half on each side, through the source
* impedance: series R (noiseless), L, and C with a noiseless DC path
vsa    ea     ct     dc 0 ac 0.5
vsb    eb     ct     dc 0 ac 0.5 180
rza    ea     ma     1m noisy=0
lza    ma     na     1f
cza    na     g1     1
rda    na     g1     {dc_path} noisy=0
rzb    eb     mb     1m noisy=0
lzb    mb     nb     1f
czb    nb     g2     1
rdb    nb     g2     {dc_path} noisy=0

xamp   g1 g2 ct outp outn ibias en enb vdd 0 ugaro_amp
clp    outp   0      {load}
cln    outn   0      {load}

* test currents into the outputs (differential) and the centre tap
iout   outn   outp   dc 0 ac 0
icm    0      ct     dc 0 ac 0
"""

AMP_PHASE = """\
{condition}
op
let op_idd_{phase} = -i(vdd)
let op_vibias_{phase} = v(ibias)
let op_vocm_{phase} = (v(outp) + v(outn)) / 2
print op_idd_{phase} op_vibias_{phase} op_vocm_{phase}
"""

AMP_SOURCE = """\
{impedance}
ac {sweep}
let vout = v(outp) - v(outn)
let vin = v(g1) - v(g2)
let iin = -i(vsa)
wrdata {folder}/{phase}_amp_{source}_ac.txt vout vin iin
noise v(outp,outn) vsa {sweep}
setplot previous
wrdata {folder}/{phase}_amp_{source}_noise.txt onoise_spectrum
"""

AMP_PORTS = """\
{short}
alter vsa acmag = 0
alter vsb acmag = 0
alter iout acmag = 1
ac {sweep}
let vout = v(outp) - v(outn)
wrdata {folder}/{phase}_amp_out.txt vout
alter iout acmag = 0
alter icm acmag = 1
ac {sweep}
let vct = v(ct)
wrdata {folder}/{phase}_amp_cm.txt vct
alter icm acmag = 0
alter vsa acmag = 0.5
alter vsb acmag = 0.5
"""


def set_source(r, l, c):
    return "\n".join(f"alter {element}{side} = {value:g}"
                     for element, value in (("rz", r), ("lz", l), ("cz", c)) for side in "ab")


def amp_deck(args, folder, phases):
    body = []
    for phase, (volts, celsius) in phases.items():
        body.append(AMP_PHASE.format(condition=condition(volts, celsius), phase=phase))
        for source, *values in SOURCES:
            body.append(AMP_SOURCE.format(impedance=set_source(*values), sweep=SWEEP, folder=folder,
                                          phase=phase, source=source))
        body.append(AMP_PORTS.format(short=set_source(*SOURCES[0][1:]), sweep=SWEEP, folder=folder,
                                     phase=phase))
    text = AMP.format(corner=args.corner, header=args.header, netlist=args.netlist, root=ROOT,
                      dc_path=DC_PATH_OHMS, load=LOAD_FARADS)
    return text + CONTROL.format(body="\n".join(body))


def source_impedance(freq, r, l, c):
    omega = 2 * math.pi * freq
    return 2 * (r + 1j * omega * l + 1.0 / (1j * omega * c + 1.0 / DC_PATH_OHMS))


def read_amp(folder, phase, output):
    """Amplifier block figures of one phase, from its files."""
    runs = {}
    for source, r, l, c in SOURCES:
        freq, vout, vin, iin = measure.read_wrdata(Path(folder) / f"{phase}_amp_{source}_ac.txt",
                                                   ["frequency", "vout", "vin", "iin"])
        noise_freq, onoise = measure.read_wrdata(Path(folder) / f"{phase}_amp_{source}_noise.txt",
                                                 ["frequency", "onoise_spectrum"])
        if not np.allclose(freq, noise_freq):
            raise RuntimeError(f"modelbench: {phase} {source} noise and ac points differ")
        runs[source] = {"gain": vout, "vin": vin, "iin": iin, "onoise": onoise,
                        "z": source_impedance(freq, r, l, c)}
    _, zout_loaded = measure.read_wrdata(Path(folder) / f"{phase}_amp_out.txt", ["frequency", "vout"])
    _, vct = measure.read_wrdata(Path(folder) / f"{phase}_amp_cm.txt", ["frequency", "vct"])

    short = runs["short"]
    omega = 2 * math.pi * freq
    z_load_in = short["vin"] / short["iin"]
    h_v = short["gain"] / short["vin"]
    referred = np.array([runs[source]["onoise"] / np.abs(runs[source]["gain"]) ** 2
                         for source, *_ in SOURCES])
    impedances = np.array([runs[source]["z"] for source, *_ in SOURCES])
    s_e, s_i, rho = model.noise_parameters(impedances, referred)
    # differential load: 0.3 pF on each side, in series across the outputs
    h_oc, z_out = model.open_circuit_gain(h_v, zout_loaded, 1j * omega * LOAD_FARADS / 2)
    y_cm = 1.0 / vct
    g_cm = float(np.mean(y_cm.real))
    c_cm = float(np.mean(y_cm.imag / omega))
    return {"freq": freq, "z_in": z_load_in, "h_v": h_v, "h_oc": h_oc, "z_out": z_out,
            "s_e": s_e, "s_i": s_i, "rho": rho, "g_cm": g_cm, "c_cm": c_cm,
            "idd": printed(output, f"op_idd_{phase}"),
            "vibias": printed(output, f"op_vibias_{phase}"),
            "vocm": printed(output, f"op_vocm_{phase}")}


# =============================================================================
# Input block
# =============================================================================
INPUT = """\
* ugaro_input block bench, {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ugaro.spice"
{controls}
* 50 ohm sources at the pads, noiseless: their shares are added from the
* transfers
vs     src    0      dc 0 ac 1
rsrc   src    pad    {source_ohms:g} noisy=0
vs2    src2   0      dc 0 ac 0
rpad2  src2   pad2   {source_ohms:g} noisy=0

xa     pad pad2 s1 s2 ct dicke hot ext en trim0 trim1 trim2 trim3 enq enb vdd 0 ugaro_input
cw_enq enq    0      50f
cw_enb enb    0      50f

* The block has no ibias pin, so the reference current gets a load here.
* Left open, the node made the matrix singular, which sent every operating
* point into gmin stepping and moved the transfers of the R_ref step by about
* 1 percent of the step.
ribias ibias  0      1k noisy=0

* A cold operating point goes to source stepping when Newton fails: at
* ff_cold it takes about 500 iterations where gmin stepping takes 1300 to
* 2600, and the figures agree within 1e-4.
.option gminsteps=-1

* centre tap held by the amplifier's common-mode input (set for each phase)
rcm    ct     0      1meg noisy=0
ccm    ct     0      1f
* test current into the secondary, differential
isec   s2     s1     dc 0 ac 0

* small changes for the mismatch sensitivities, off unless set
cpr    xa.p2  0      1e-21
cpa    xa.p1w 0      1e-21
rpr    xa.p2  0      1e15
"""

INPUT_PHASE = """\
{condition}
alter rcm = {rcm:g}
alter ccm = {ccm:g}
"""

# operating points at code 8 in each state, which seed that state's steps
INPUT_START = """\
{controls}
op
print all > {folder}/{phase}_point_{state}.txt
"""

INPUT_SUPPLY = """\
let op_idd_input_{phase} = -i(vdd)
print op_idd_input_{phase}
"""

# run a: the source's EMF; run b: 1 A into the secondary; then its noise
INPUT_RUN = """\
alter vs acmag = {source}
alter isec acmag = {secondary}
ac {sweep}
let vsec = v(s1) - v(s2)
let vpad = v(pad)
wrdata {stem}_{run}.txt vpad vsec
"""

# run c: pad2's EMF, in the ext state
INPUT_EXT = """\
alter vs acmag = 0
alter isec acmag = 0
alter vs2 acmag = 1
ac {sweep}
let vsec = v(s1) - v(s2)
let vpad2 = v(pad2)
wrdata {stem}_c.txt vpad2 vsec
alter vs2 acmag = 0
"""

INPUT_NOISE = """\
alter vs acmag = 1
alter isec acmag = 0
noise v(s1,s2) vs {sweep}
setplot previous
wrdata {stem}_n.txt onoise_spectrum
"""


def supply_current(amp_supply, input_supply):
    """Active supply current of the macro from the two block benches.

    Each bench draws the 100 uA reference from its vdd source, which the
    macro sinks at ibias and the model's bench supplies again, so it is
    taken off both.
    """
    for name, value in (("amplifier", amp_supply), ("input", input_supply)):
        if not math.isfinite(value) or value < REFERENCE_A:
            raise RuntimeError(f"modelbench: the {name} block's supply current {value!r} is below "
                               f"the reference current")
    return amp_supply + input_supply - 2 * REFERENCE_A


def input_step(controls, stem):
    runs = [INPUT_RUN.format(source=source, secondary=secondary, sweep=SWEEP, stem=stem, run=run)
            for run, source, secondary in (("a", 1, 0), ("b", 0, 1))]
    return "\n".join([controls] + runs + [INPUT_NOISE.format(sweep=SWEEP, stem=stem)])


# (name, element, value when set, value when off)
CHANGES = [("cap", "cpr", CAP_STEP_F, 1e-21),
           ("cant", "cpa", CAP_STEP_F, 1e-21),
           ("ron_ant", "@r.xa.rw_p1[resistance]", RSWITCH + RON_STEP_OHMS, RSWITCH),
           ("ron_ref", "@r.xa.rw_p2[resistance]", RSWITCH + RON_STEP_OHMS, RSWITCH),
           ("rref", "rpr", None, 1e15)]


def input_phase(phase, volts, celsius, amp):
    if amp["g_cm"] <= 0 or amp["c_cm"] <= 0:
        raise RuntimeError(f"modelbench: the amplifier's common-mode input at {phase} is not a "
                           f"passive G and C ({amp['g_cm']:.3g} S, {amp['c_cm']:.3g} F)")
    return INPUT_PHASE.format(condition=condition(volts, celsius), rcm=1.0 / amp["g_cm"], ccm=amp["c_cm"])


def input_text(args, nodes=None):
    text = INPUT.format(corner=args.corner, header=args.header, netlist=args.netlist, root=ROOT,
                        controls=CONTROLS, source_ohms=SOURCE_OHMS)
    return text + nodesets(nodes or {})


# (Dicke reference, hot, ext) of each state of the input block's steps
STATES = {"antenna": (False, False, False), "reference": (True, False, False),
          "hot": (True, True, False), "ext": (True, False, True)}


def state_controls(state, code, volts):
    reference, hot, ext = STATES[state]
    return "\n".join([set_controls(code, reference, volts), f"alter vhot dc = {volts if hot else 0:g}",
                      f"alter vxk dc = {volts if ext else 0:g}"])


def start_deck(args, folder, phases, amps):
    body = []
    for phase, (volts, celsius) in phases.items():
        body.append(input_phase(phase, volts, celsius, amps[phase]))
        for state in STATES:
            body.append(INPUT_START.format(controls=state_controls(state, CENTRE, volts), folder=folder,
                                           phase=phase, state=state))
            if state == "antenna":
                body.append(INPUT_SUPPLY.format(phase=phase))
    return input_text(args) + CONTROL.format(body="\n".join(body))


# A cold operating point of the input block fails Newton and takes 400 to
# 2600 iterations of gmin stepping, and every step runs three of them. The
# mode gates, the Dicke switch's drivers and the injector's steering are
# CMOS gates whose outputs Newton cannot find from zero. Each state's steps
# are therefore seeded with the block's nodes from that state's cold point
# at code 8, which brings a step to 10 to 50 iterations. The trim cell's
# nodes are left unseeded, since its gates follow the code bits and a seed
# from code 8 would hold them wrong. A seed from another state is never
# used: seeded from the hot-off state, the injector's hot-state noise lands
# 0.06 to 0.1 percent away from its cold-start value, at a reltol of 1e-3
# and of 1e-6 alike.
BLOCK = "xa."
UNSEEDED = ("xa.xtrim.",)


def block_nodes(path):
    """Seeds of the input block's nodes from an operating point printed to ``path``."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    nodes = {name: value for name, value in re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)$", text)
             if name.startswith(BLOCK) and "#" not in name and not name.startswith(UNSEEDED)}
    if not nodes:
        raise RuntimeError(f"modelbench: {path} holds no node of the input block")
    return nodes


def nodesets(nodes, prefix=BLOCK):
    return "".join(f".nodeset v({prefix}{name[len(BLOCK):]})={value}\n" for name, value in nodes.items())


def input_deck(args, folder, phases, amps, rref_ohms, nodes, state):
    """The steps of one state: in the Dicke states every code and the small
    changes at code 8, and the antenna state also at the ends of the die
    range; the hot state at code 8; the ext state at code 8 at the corner
    and at the ends of the die range."""
    body = []
    for phase, (volts, celsius) in phases.items():
        body.append(input_phase(phase, volts, celsius, amps[phase]))
        if state in ("antenna", "reference"):
            for code in CODES:
                body.append(input_step(state_controls(state, code, volts), f"{folder}/{phase}_{state}_{code}"))
            for name, element, value, off in CHANGES:
                if value is None:
                    value = rref_ohms / RREF_STEP
                body.append(f"alter {element} = {value:g}")
                body.append(input_step(state_controls(state, CENTRE, volts), f"{folder}/{phase}_{state}_{name}"))
                body.append(f"alter {element} = {off:g}")
        if state == "hot":
            body.append(input_step(state_controls(state, CENTRE, volts), f"{folder}/{phase}_hot_{CENTRE}"))

        # the ext coupling at the corner and at the ends of the die range,
        # with the antenna state beside it
        for label, temperature in [("", celsius)] + [(f"_t{round(t)}", t) for t in EXT_TEMPERATURES_C]:
            if label and state in ("antenna", "ext"):
                body.append(condition(volts, temperature))
            if label and state == "antenna":
                body.append(input_step(state_controls(state, CENTRE, volts),
                                       f"{folder}/{phase}_antenna{label}_{CENTRE}"))
            if state == "ext":
                stem = f"{folder}/{phase}_ext{label}_{CENTRE}"
                body.append(input_step(state_controls(state, CENTRE, volts), stem))
                body.append(INPUT_EXT.format(sweep=SWEEP, stem=stem))
    return input_text(args, nodes) + CONTROL.format(body="\n".join(body))


def read_ext(stem):
    """An ext-state run with pad2's transfer and its input impedance added."""
    block = read_input(stem)
    freq, vpad2, t2 = measure.read_wrdata(f"{stem}_c.txt", ["frequency", "vpad2", "vsec"])
    if not np.allclose(freq, block["freq"]):
        raise RuntimeError(f"modelbench: {stem} runs have different points")
    block.update({"t2": t2, "z_pad2": SOURCE_OHMS * vpad2 / (1 - vpad2)})
    return block


def read_input(stem):
    freq, p, t = measure.read_wrdata(f"{stem}_a.txt", ["frequency", "vpad", "vsec"])
    freq_b, r, z_th = measure.read_wrdata(f"{stem}_b.txt", ["frequency", "vpad", "vsec"])
    freq_n, s_net = measure.read_wrdata(f"{stem}_n.txt", ["frequency", "onoise_spectrum"])
    if not (np.allclose(freq, freq_b) and np.allclose(freq, freq_n)):
        raise RuntimeError(f"modelbench: {stem} runs have different points")
    return {"freq": freq, "p": p, "t": t, "r": r, "z_th": z_th, "s_net": s_net}


# =============================================================================
# Standby
# =============================================================================
STANDBY = """\
* ugaro_input and ugaro_amp alone in standby, {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ugaro.spice"

* a supply for each block; the reference current from a source of its own
vddi   vddi   0      {{vdd}}
vdda   vdda   0      {{vdd}}
vref   vr     0      {{vdd}}
iref   vr     ibias  100u

* input block: en low, dicke and hot clocked at 10 MHz from 200 ohm, code 8
vdk    dk     0      pulse(0 {{vdd}} 50n 1n 1n 49n 100n)
rdk    dk     dicke  200
vhot   hk     0      pulse(0 {{vdd}} 25n 1n 1n 49n 100n)
rhot   hk     hot    200
vxk    xk     0      pulse(0 {{vdd}} 25n 1n 1n 49n 100n)
rxk    xk     ext    200
ven    ek     0      0
ren    ek     en     100
rt0    trim0  0      100
rt1    trim1  0      100
rt2    trim2  0      100
rt3    vddi   trim3  100
rsrc   pad    0      50
rpad2  pad2   0      50
xa     pad pad2 s1i s2i cti dicke hot ext en trim0 trim1 trim2 trim3 enq enb vddi 0 ugaro_input
cw_enq enq    0      50f
cw_enb enb    0      50f
rcti   cti    0      1meg

* amplifier block: en low and enb high from the bench, the secondary's
* windings as short DC paths to the centre tap
vena   ena    0      0
venb   enba   0      {{vdd}}
rs1    s1a    cta    1
rs2    s2a    cta    1
xamp   s1a s2a cta outp outn ibias ena enba vdda 0 ugaro_amp
clp    outp   0      {load}
cln    outn   0      {load}
"""

STANDBY_PHASE = """\
{condition}
save vddi#branch vdda#branch
tran 1n {stop:g} 0 2n
let input = -vddi#branch
let amp = -vdda#branch
wrdata {folder}/{phase}_standby.txt input amp
destroy all
"""


def standby_deck(args, folder, phases):
    body = [STANDBY_PHASE.format(condition=condition(volts, celsius), stop=STANDBY_STOP_S, folder=folder,
                                 phase=phase) for phase, (volts, celsius) in phases.items()]
    text = STANDBY.format(corner=args.corner, header=args.header, netlist=args.netlist, root=ROOT,
                          load=LOAD_FARADS)
    return text + CONTROL.format(body="\n".join(body))


def read_standby(folder, phase):
    """Standby supply current of the two blocks together, in A."""
    time, supply_input, supply_amp = measure.read_wrdata(Path(folder) / f"{phase}_standby.txt",
                                                         ["time", "input", "amp"])
    return (model.idle_current(time, supply_input, STANDBY_SETTLE_S)
            + model.idle_current(time, supply_amp, STANDBY_SETTLE_S))


# =============================================================================
# Composition and parameters
# =============================================================================
def compose(block, amp, kelvin):
    """Loaded transfers and band noises of one state and code."""
    freq = block["freq"]
    v_sec, v_pad = model.load_input(block["t"], block["z_th"], block["p"], block["r"], amp["z_in"])
    gain = amp["h_v"] * amp["z_in"] / (amp["z_in"] + block["z_th"])
    to_output = np.abs(gain) ** 2
    s_lna = model.amplifier_noise(amp["s_e"], amp["s_i"], amp["rho"], block["z_th"])
    s_source = 4 * model.BOLTZMANN * kelvin * SOURCE_OHMS * np.abs(block["t"]) ** 2
    s_source_t0 = 4 * model.BOLTZMANN * model.T0 * SOURCE_OHMS * np.abs(block["t"]) ** 2
    own = to_output * (block["s_net"] + s_lna)
    return {"v_sec": v_sec, "v_pad": v_pad,
            "z_pad": model.pad_impedance(v_pad, SOURCE_OHMS),
            "gain_db": 20 * np.log10(2 * np.abs(v_sec * amp["h_v"])),
            "own": measure.band_power(freq, own, *BAND),
            "source": measure.band_power(freq, to_output * s_source, *BAND),
            "nf_db": 10 * np.log10((own + to_output * s_source_t0) / (to_output * s_source_t0)),
            "excess": (measure.band_power(freq, own, *BAND)
                        / measure.band_power(freq, to_output * s_source_t0, *BAND))}


def hot_step(hot, reference, antenna, amp, kelvin):
    """Antenna-referred noise step of the hot state from input block runs.

    The hot and reference runs are composed with the amplifier and the pad's
    source at the die temperature, as the macro's own bench has them, and the
    step in their output noise is referred to the antenna state's source
    share at 290 K.
    """
    return model.hot_step_k(_total(compose(hot, amp, kelvin)), _total(compose(reference, amp, kelvin)),
                            compose(antenna, amp, model.T0)["source"])


def ext_coupling(ext, antenna, amp):
    """Output noise per kelvin of pad2's source in the ext state over that of
    the antenna's source in the antenna state, band powers."""
    def per_kelvin(block, transfer):
        gain = amp["h_v"] * amp["z_in"] / (amp["z_in"] + block["z_th"])
        return measure.band_power(block["freq"], np.abs(gain * transfer) ** 2, *BAND)
    return per_kelvin(ext, ext["t2"]) / per_kelvin(antenna, antenna["t"])


def ext_parameters(inputs, amp, phase, kelvin):
    """Model parameters of the ext state at one phase."""
    ext = inputs[(phase, "ext", CENTRE)]
    antenna = inputs[(phase, "antenna", CENTRE)]
    coupling = ext_coupling(ext, antenna, amp)
    # step over the reference state with pad2's source left out
    step = model.T0 * ((_total(compose(ext, amp, kelvin)) - _total(compose(inputs[(phase, "reference", CENTRE)],
                                                                             amp, kelvin)))
                       / compose(antenna, amp, model.T0)["source"])
    middle = int(np.argmin(np.abs(ext["freq"] - sum(BAND) / 2)))
    ends = [ext_coupling(inputs[(phase, f"ext_t{round(t)}", CENTRE)],
                         inputs[(phase, f"antenna_t{round(t)}", CENTRE)], amp) for t in EXT_TEMPERATURES_C]
    span = EXT_TEMPERATURES_C[1] - EXT_TEMPERATURES_C[0]
    return {"c_ext": coupling, "t_cext": kelvin, "dt_ext": step,
            "tc_ext": (ends[1] - ends[0]) / span / coupling,
            "r_x": float(ext["z_pad2"][middle].real)}


def parameters(inputs, amp, phase, kelvin):
    """Model parameters of one phase, and the composed figures behind them."""
    freq = amp["freq"]
    composed = {(state, code): compose(inputs[(phase, state, code)], amp, kelvin)
                for state in ("antenna", "reference") for code in CODES}
    antenna = composed[("antenna", CENTRE)]
    values = {}
    fit_db = []
    pad_fit = []

    phase_fit = []

    def resonance(transfer, short):
        a, f0, q, sign, corners, _, error = model.fit_transfer(freq, transfer, phase_tolerance=PHASE_TOLERANCE)
        fitted = model.resonance(freq, a, f0, q)
        fit_db.append(float(np.max(np.abs(20 * np.log10(np.abs(fitted / transfer))))))
        phase_fit.append(error)
        values.update({f"s_{short}": sign, f"fa1_{short}": corners[0], f"fa2_{short}": corners[1]})
        return a, f0, q

    for state, short in (("antenna", "ant"), ("reference", "ref")):
        z_pad = composed[(state, CENTRE)]["z_pad"]
        r, g, c, l = model.fit_pad(freq, z_pad)
        pad_fit.append(float(np.max(np.abs(model.pad(freq, r, g, c, l) / z_pad - 1))))
        # a tank with no inductive part gets 1 H, far above any reactance in the band
        values.update({f"r_{short}": r, f"g_{short}": g, f"c_{short}": c, f"l_{short}": min(l, 1.0)})
        h_in = composed[(state, CENTRE)]["v_sec"] / composed[(state, CENTRE)]["v_pad"]
        a, f0, q = resonance(h_in, f"in_{short}")
        values.update({f"a_in_{short}": a, f"f_in_{short}": f0, f"q_in_{short}": q})
    a, f0, q = resonance(amp["h_oc"], "amp")
    values.update({"a_amp": a, "f_amp": f0, "q_amp": q,
                   "r_out": float(np.mean(amp["z_out"].real)), "vocm": amp["vocm"],
                   "idd": amp["idd"], "r_ibias": amp["vibias"] / REFERENCE_A,
                   "rs": SOURCE_OHMS, "t_ant": model.T0 * antenna["excess"]})
    values["dt_hot"] = hot_step(inputs[(phase, "hot", CENTRE)], inputs[(phase, "reference", CENTRE)],
                                inputs[(phase, "antenna", CENTRE)], amp, kelvin)
    values.update(ext_parameters(inputs, amp, phase, kelvin))

    # imbalance of the reference end (the pad's leak is the model's own path)
    imbalance = [10 * math.log10(composed[("reference", code)]["own"] / _total(composed[("antenna", code)]))
                 for code in CODES]
    coefficients = model.fit_cubic(list(CODES), imbalance, CENTRE)
    values.update({f"imb{power}": value for power, value in enumerate(coefficients)})
    residual = float(np.max(np.abs(model.cubic(list(CODES), coefficients, CENTRE) - np.array(imbalance))))

    base = imbalance[CENTRE]
    steps = {}
    for name, *_ in CHANGES:
        changed_ant = compose(inputs[(phase, "antenna", name)], amp, kelvin)
        changed_ref = compose(inputs[(phase, "reference", name)], amp, kelvin)
        steps[name] = 10 * math.log10(changed_ref["own"] / _total(changed_ant)) - base
    values["s_cap"] = steps["cap"] / (CAP_STEP_F * 1e15)
    values["s_cant"] = steps["cant"] / (CAP_STEP_F * 1e15)
    # the parallel resistor lowers R_ref by RREF_STEP / (1 + RREF_STEP)
    values["s_rref"] = steps["rref"] / (-RREF_STEP / (1 + RREF_STEP))
    # a switch's R_on steps as its end's wiring resistor does
    values["s_ron_ant"] = steps["ron_ant"] / RON_STEP_OHMS
    values["s_ron_ref"] = steps["ron_ref"] / RON_STEP_OHMS

    full = [10 * math.log10(_total(composed[("reference", code)]) / _total(composed[("antenna", code)]))
            for code in CODES]
    return values, {"composed": composed, "imbalance": full, "fit_residual": residual,
                    "fit_db": max(fit_db), "pad_fit": max(pad_fit), "phase_fit": max(phase_fit)}


def _total(figures):
    return figures["own"] + figures["source"]


# =============================================================================
# Model and macro at the corner
# =============================================================================
def model_card(name, values):
    fields = " ".join(f"{key}={value:.10g}" for key, value in sorted(values.items()))
    return f".model {name} ugaro {fields}"


FIGURE_DECK = """\
* {what} at the corner, {corner}
{include}
{controls}
* 50 ohm antenna, EMF of 1 V, and pad2's source
vs     src    0      dc 0 ac 1
rsrc   src    pad    {source_ohms:g}
rpad2  pad2   0      {source_ohms:g}
{dut}
clp    outp   0      {load}
cln    outn   0      {load}
"""

FIGURE_STEPS = """\
alterparam vdd={vdd:g}
reset
option temp={temp:g}
{code8}
ac {sweep}
let gain = 2 * (v(outp) - v(outn))
let zin = v(pad) / (-i(vs))
wrdata {folder}/{what}_antenna.txt gain zin
let offset = 16.85 - {temp:g}
alter rsrc dtemp = $&offset
noise v(outp,outn) vs {sweep} 1
setplot previous
wrdata {folder}/{what}_noise.txt onoise_spectrum onoise_rsrc
alter rsrc dtemp = 0
alter vdk dc = {vdd:g}
ac {sweep}
let gain = 2 * (v(outp) - v(outn))
wrdata {folder}/{what}_reference.txt gain
noise v(outp,outn) vs {sweep}
setplot previous
wrdata {folder}/{what}_reference_noise.txt onoise_spectrum
alter vhot dc = {vdd:g}
noise v(outp,outn) vs {sweep}
setplot previous
wrdata {folder}/{what}_hot_noise.txt onoise_spectrum
alter vhot dc = 0
alter vxk dc = {vdd:g}
noise v(outp,outn) vs {sweep} 1
setplot previous
wrdata {folder}/{what}_ext_noise.txt onoise_spectrum onoise_rpad2
alter vxk dc = 0
"""

# The model's own supply pin is sensed by vsup, since the bench's vdd also
# feeds the reference current.
MODEL_STANDBY = """\
alter ven dc = 0
ac {sweep}
let gain = 2 * (v(outp) - v(outn))
wrdata {folder}/model_standby_ac.txt gain
save vsup#branch
tran 1n {stop:g}
let supply = i(vsup)
wrdata {folder}/model_standby.txt supply
"""


def figure_deck(args, folder, what, dut, include, first="", last=""):
    code8 = set_controls(CENTRE, False, args.vdd)
    text = FIGURE_DECK.format(what=what, corner=args.corner, include=include, controls=CONTROLS,
                              source_ohms=SOURCE_OHMS, dut=dut, load=LOAD_FARADS)
    body = first + FIGURE_STEPS.format(vdd=args.vdd, temp=args.temp, code8=code8, sweep=SWEEP,
                                       folder=folder, what=what) + last
    return text + CONTROL.format(body=body)


def read_figures(folder, what, kelvin):
    freq, gain, zin = measure.read_wrdata(Path(folder) / f"{what}_antenna.txt", ["frequency", "gain", "zin"])
    _, onoise, source = measure.read_wrdata(Path(folder) / f"{what}_noise.txt",
                                            ["frequency", "onoise_spectrum", "onoise_rsrc"])
    _, reference = measure.read_wrdata(Path(folder) / f"{what}_reference.txt", ["frequency", "gain"])
    bands = {}
    for state in ("reference", "hot"):
        noise_freq, psd = measure.read_wrdata(Path(folder) / f"{what}_{state}_noise.txt",
                                              ["frequency", "onoise_spectrum"])
        bands[state] = measure.band_power(noise_freq, psd, *BAND)
    ext_freq, _, pad2 = measure.read_wrdata(Path(folder) / f"{what}_ext_noise.txt",
                                            ["frequency", "onoise_spectrum", "onoise_rpad2"])
    coupling = ((measure.band_power(ext_freq, pad2, *BAND) / kelvin)
                / (measure.band_power(freq, source, *BAND) / model.T0))
    return {"ext_coupling": coupling,"freq": freq, "gain": gain, "gain_db": 20 * np.log10(np.abs(gain)),
            "s11_db": 20 * np.log10(np.abs((zin - SOURCE_OHMS) / (zin + SOURCE_OHMS))),
            "nf_db": measure.noise_figure_db(onoise, source),
            "reference_db": 20 * np.log10(np.abs(reference)),
            "dt_hot_k": model.hot_step_k(bands["hot"], bands["reference"],
                                         measure.band_power(freq, source, *BAND))}


def read_model_standby(folder):
    """Standby supply current of the compiled model, in A, after a check that it passes no signal."""
    _, gain = measure.read_wrdata(Path(folder) / "model_standby_ac.txt", ["frequency", "gain"])
    if np.max(np.abs(gain)) > STANDBY_LEAK:
        raise RuntimeError(f"modelbench: the model passes a gain of {np.max(np.abs(gain)):.3g} in standby")
    time, supply = measure.read_wrdata(Path(folder) / "model_standby.txt", ["time", "supply"])
    return model.idle_current(time, supply, STANDBY_SETTLE_S)


def osdi_line():
    if not OSDI.is_file():
        raise RuntimeError(f"modelbench: {OSDI.relative_to(ROOT)} is missing (make model)")
    return f"pre_osdi {OSDI}"


# =============================================================================
# Trim yield over mismatch
# =============================================================================
YIELD_DECK = """\
* trim yield of the macro model, {corner}
.param vdd={vdd:g}
{cards}
{controls}
* matched loads at the pads, at the die temperature
vs     src    0      dc 0 ac 1
rsrc   src    pad    {source_ohms:g}
rpad2  pad2   0      {source_ohms:g}
ndut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 die
clp    outp   0      {load}
cln    outn   0      {load}
"""

YIELD_POWER = """\
{controls}
noise v(outp,outn) vs {sweep} {points}
print onoise_total
destroy all
"""


def noise_commands(code, reference, volts):
    return YIELD_POWER.format(controls=set_controls(code, reference, volts), sweep=SWEEP, points=POINTS)


def read_totals(output, count):
    found = [float(value) for value in re.findall(r"(?m)^onoise_total = ([-+0-9.eE]+)", output)]
    if len(found) != count:
        raise RuntimeError(f"modelbench: the yield run printed {len(found)} noise totals, expected {count}")
    if any(not value > 0 for value in found):
        raise RuntimeError("modelbench: the yield run printed a zero or negative noise power")
    return found


def dbm(v2):
    return measure.dbm(v2, LOAD_OHMS)


def altermod(name, offsets):
    return [f"altermod {name} {key} = {value:.10g}" for key, value in offsets.items()]


def run_dice(args, folder, name, values, volts, celsius, steps):
    """Noise totals of the model, one (offsets, commands) step per die."""
    body = [osdi_line(), condition(volts, celsius)]
    for offsets, commands in steps:
        body += altermod("die", offsets) + commands
    text = YIELD_DECK.format(corner=args.corner, vdd=volts, cards=model_card("die", values),
                             controls=CONTROLS, source_ohms=SOURCE_OHMS, load=LOAD_FARADS)
    output = run_ngspice(folder, name, text + CONTROL.format(body="\n".join(body)))
    return read_totals(output, sum(len(commands) for _, commands in steps))


def antenna_total(totals):
    """The model's antenna-state noise from its runs at codes 0 and 15.

    Neither the code nor a die's offsets reach that state in the model, so
    it is simulated once for every die, and the two codes must agree.
    """
    low, high = totals
    if not math.isclose(low, high, rel_tol=1e-9):
        raise RuntimeError(f"modelbench: the model's antenna-state noise moves with the code "
                           f"({low:.10g} at code 0, {high:.10g} at code 15)")
    return low


def antenna_check(volts):
    return [noise_commands(CODES[0], False, volts), noise_commands(CODES[-1], False, volts)]


def yield_run(args, folder, values, dice):
    """Trim every die at the tester condition and measure it at the corner."""
    every_code = [noise_commands(code, True, TESTER[0]) for code in CODES]
    totals = run_dice(args, folder, "yield_tester", values["tester"], *TESTER,
                      [(dice[0], antenna_check(TESTER[0]))] + [(offsets, every_code) for offsets in dice])
    antenna = dbm(antenna_total(totals[:2]))

    picks = []
    untrimmed = []
    for index in range(len(dice)):
        levels = [dbm(value) for value in totals[2 + index * len(CODES):2 + (index + 1) * len(CODES)]]
        rows = [(code, antenna, levels[code]) for code in CODES]
        untrimmed.append(rows[CENTRE][2] - rows[CENTRE][1])
        table = Path(folder) / "tester.csv"
        trim.write_table(table, rows)
        code, _ = trim.pick(trim.read_table(table))
        picks.append(code)

    # the corner's own parameters with each die's offsets, at its picked code
    # and at code 8
    held = [(offsets, [noise_commands(code, True, args.vdd), noise_commands(CENTRE, True, args.vdd)])
            for offsets, code in zip(dice, picks)]
    totals = run_dice(args, folder, "yield_corner", values["corner"], args.vdd, args.temp,
                      [(dice[0], antenna_check(args.vdd))] + held)
    antenna = antenna_total(totals[:2])
    trimmed = [abs(10 * math.log10(totals[2 + 2 * index] / antenna)) for index in range(len(dice))]
    at_corner = [10 * math.log10(totals[3 + 2 * index] / antenna) for index in range(len(dice))]
    return picks, trimmed, untrimmed, at_corner


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = corner_parser("python -m ugaro.modelbench")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--dice", type=int, default=DIE_COUNT)
    args = corner_arguments(parser, argv, ("header", "netlist", "dir", "vdd", "temp", "pdk_root"))
    args.header = Path(args.header).resolve()
    args.netlist = Path(args.netlist).resolve()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CPU_LOG).write_text("# generated by python -m ugaro.modelbench: user and system seconds of each "
                                  "ngspice run\n")
    phases = {"tester": TESTER, "corner": (args.vdd, args.temp)}
    # At tt the corner's condition is the tester's, so its blocks are
    # simulated once and the corner reads the tester's runs.
    same = math.isclose(args.vdd, TESTER[0]) and math.isclose(args.temp, TESTER[1])
    source = {phase: "tester" if same else phase for phase in phases}
    simulated = {phase: phases[phase] for phase in set(source.values())}

    # drawn devices and the kit's mismatch coefficients
    devices = model.trim_devices(args.netlist.read_text(errors="replace"))
    sigmas = model.mismatch_sigmas(args.pdk_root, devices, args.vdd)

    # 1. block benches
    # Each phase of a block bench is a deck of its own, and the two phases run side by side.
    def per_phase(name, deck):
        with ThreadPoolExecutor(len(simulated)) as pool:
            runs = pool.map(lambda phase: run_ngspice(folder, f"{name}_{phase}",
                                                      deck(phase, {phase: simulated[phase]})), simulated)
            return dict(zip(simulated, runs))

    outputs = per_phase("amp", lambda _, phase: amp_deck(args, folder, phase))
    amps = {phase: read_amp(folder, phase, outputs[phase]) for phase in simulated}
    starts = per_phase("input_start", lambda _, phase: start_deck(args, folder, phase, amps))
    seeds = {(phase, state): block_nodes(folder / f"{phase}_point_{state}.txt")
             for phase in simulated for state in STATES}
    for phase in simulated:
        amps[phase]["idd"] = supply_current(amps[phase]["idd"], printed(starts[phase], f"op_idd_input_{phase}"))
    # each state of each phase in a deck of its own, two at a time
    def state_run(job):
        phase, state = job
        deck = input_deck(args, folder, {phase: simulated[phase]}, amps, sigmas["rref_ohms"], seeds[job], state)
        return run_ngspice(folder, f"input_{phase}_{state}", deck)

    with ThreadPoolExecutor(2) as pool:
        list(pool.map(state_run, seeds))
    amps = {phase: amps[source[phase]] for phase in phases}
    inputs = {}
    for phase, run in source.items():
        for state in ("antenna", "reference"):
            for step in list(CODES) + [name for name, *_ in CHANGES]:
                inputs[(phase, state, step)] = read_input(f"{folder}/{run}_{state}_{step}")
        inputs[(phase, "hot", CENTRE)] = read_input(f"{folder}/{run}_hot_{CENTRE}")
        inputs[(phase, "ext", CENTRE)] = read_ext(f"{folder}/{run}_ext_{CENTRE}")
        for celsius in EXT_TEMPERATURES_C:
            label = f"t{round(celsius)}"
            inputs[(phase, f"antenna_{label}", CENTRE)] = read_input(f"{folder}/{run}_antenna_{label}_{CENTRE}")
            inputs[(phase, f"ext_{label}", CENTRE)] = read_ext(f"{folder}/{run}_ext_{label}_{CENTRE}")
    run_ngspice(folder, "standby", standby_deck(args, folder, simulated))
    standby = {phase: read_standby(folder, run) for phase, run in source.items()}

    # 2. parameters at the tester condition and at the corner
    values, composed = {}, {}
    for phase, (_, celsius) in phases.items():
        values[phase], composed[phase] = parameters(inputs, amps[phase], phase, celsius + 273.15)
        values[phase]["idd_standby"] = standby[phase]
    for phase in phases:
        (folder / f"model_{phase}.txt").write_text(model_card("ugaro_" + phase, values[phase]) + "\n")

    # 3. model and macro at the corner
    decks = {
        "macro": figure_deck(
            args, folder, "macro", "xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro",
            f'.include "{args.header}"\n.include "{args.netlist}"\n.include "{ROOT}/spice/ugaro.spice"'),
        "model": figure_deck(
            args, folder, "model",
            "vsup   vdd    vddm   0\n"
            "ndut   pad pad2 outp outn vddm 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro_corner",
            f".param vdd={args.vdd:g}\n" + model_card("ugaro_corner", values["corner"]),
            first=osdi_line() + "\n",
            last=MODEL_STANDBY.format(sweep=SWEEP, folder=folder, stop=STANDBY_STOP_S)),
    }
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda name: run_ngspice(folder, name, decks[name]), decks))
    macro = read_figures(folder, "macro", args.temp + 273.15)
    fitted = read_figures(folder, "model", args.temp + 273.15)
    model_standby = read_model_standby(folder)
    if not np.allclose(macro["freq"], fitted["freq"]):
        raise RuntimeError("modelbench: the model and the macro ran on different points")
    centre = composed["corner"]["composed"][("antenna", CENTRE)]
    error = np.abs(fitted["gain_db"] - macro["gain_db"])
    with (folder / "model_gain.txt").open("w") as stream:
        stream.write("# generated by python -m ugaro.modelbench: gain from the EMF (dB) at the corner\n")
        stream.write("frequency macro_antenna model_antenna composed_antenna macro_reference model_reference "
                     "macro_phase_deg model_phase_deg\n")
        for row in zip(macro["freq"], macro["gain_db"], fitted["gain_db"], centre["gain_db"],
                       macro["reference_db"], fitted["reference_db"],
                       np.degrees(np.angle(macro["gain"])), np.degrees(np.angle(fitted["gain"]))):
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")

    # 4. yield
    dice = model.draw(sigmas, args.dice, SEED)
    picks, trimmed, untrimmed, at_corner = yield_run(args, folder, values, dice)
    within = sum(value <= YIELD_LIMIT_DB for value in trimmed)

    figures = {
        "gain_err_db": float(np.max(error)),
        "complex_err": model.complex_error(fitted["gain"], macro["gain"]),
        "gain_db": float(np.min(fitted["gain_db"])),
        "macro_gain_db": float(np.min(macro["gain_db"])),
        "composed_gain_err_db": float(np.max(np.abs(centre["gain_db"] - macro["gain_db"]))),
        "reference_gain_db": float(np.max(fitted["reference_db"])),
        "macro_reference_gain_db": float(np.max(macro["reference_db"])),
        "nf_db": float(np.max(fitted["nf_db"])),
        "macro_nf_db": float(np.max(macro["nf_db"])),
        "composed_nf_db": float(np.max(centre["nf_db"])),
        "s11_db": float(np.max(fitted["s11_db"])),
        "macro_s11_db": float(np.max(macro["s11_db"])),
        "t_ant_k": values["corner"]["t_ant"],
        "dt_hot_k": fitted["dt_hot_k"],
        "dt_hot_macro_k": macro["dt_hot_k"],
        "dt_hot_block_k": values["corner"]["dt_hot"],
        "ext_coupling": fitted["ext_coupling"],
        "ext_coupling_macro": macro["ext_coupling"],
        "ext_coupling_block": values["corner"]["c_ext"],
        "ext_coupling_tc_pct_per_k": 100 * values["corner"]["tc_ext"],
        "ext_step_block_k": values["corner"]["dt_ext"],
        "ext_r_x_ohm": values["corner"]["r_x"],
        "idd_standby_ua": 1e6 * model_standby,
        "idd_standby_block_ua": 1e6 * values["corner"]["idd_standby"],
        "idd_ma": 1e3 * values["corner"]["idd"],
        "imbalance_code8_db": composed["corner"]["imbalance"][CENTRE],
        "imbalance_slope_db": (composed["corner"]["imbalance"][-1] - composed["corner"]["imbalance"][0]) / 15,
        "imbalance_fit_db": composed["corner"]["fit_residual"],
        "transfer_fit_db": max(composed[phase]["fit_db"] for phase in phases),
        "pad_fit_error": max(composed[phase]["pad_fit"] for phase in phases),
        "phase_fit_error": max(composed[phase]["phase_fit"] for phase in phases),
        "s_cap_db_per_ff": values["corner"]["s_cap"],
        "s_rref_db": values["corner"]["s_rref"],
        "s_ron_db_per_ohm": max(abs(values["corner"]["s_ron_ant"]), abs(values["corner"]["s_ron_ref"])),
        "trim_yield": within / len(trimmed),
        "trim_worst_db": max(trimmed),
        "trim_code_min": min(picks),
        "trim_code_max": max(picks),
        "untrimmed_tester_sigma_db": float(np.std(untrimmed)),
        "untrimmed_sigma_db": float(np.std(at_corner)),
        "dice": len(trimmed),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
