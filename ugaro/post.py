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
# window starts after the blanking time that follows an edge. hot is set in
# the antenna half-periods, so the hot state is the reference half-period from
# 250 ns and the antenna half-period from 300 ns has hot high.
TONE_HZ = 1.4e9
TONE_EMF = 6.3246e-3
EDGE_S = 1e-9
BLANKING_S = 20e-9
HALF_PERIOD_S = 50e-9
ANTENNA_EDGES = (100e-9, 200e-9, 300e-9)
REFERENCE_EDGES = (150e-9,)
HOT_EDGES = (250e-9,)
HOT_CHANGES = (250e-9, 300e-9)


def _windows(edges):
    return tuple((edge + EDGE_S + BLANKING_S, edge + HALF_PERIOD_S) for edge in edges)


ANTENNA_WINDOWS = _windows(ANTENNA_EDGES)
REFERENCE_WINDOWS = _windows(REFERENCE_EDGES)
HOT_WINDOWS = _windows(HOT_EDGES)
SETTLING_EDGES = tuple(sorted(ANTENNA_EDGES + REFERENCE_EDGES + HOT_EDGES))
SETTLED_S = 10e-9

# The injector's current into p2 is read at the end of the blanking after
# each hot edge, averaged over one cycle of the tone, against the mean of the
# last 10 ns of the same half-period.
HOT_LEVEL_EDGES = HOT_CHANGES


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
# Hot reference state
# -----------------------------------------------------------------------------
SUPPLIES = ("corner", "low", "high")

# The hot bench also runs the corner's process and supply at these die
# temperatures, and writes the temperature its devices saw beside the source.
DIE_TEMPERATURES_C = {"cold": 0.0, "warm": 85.0}
DIE_TOLERANCE_C = 0.01


def _band(folder, name):
    frequency, psd = measure.read_wrdata(folder / name, ["frequency", "onoise_spectrum"])
    return measure.band_power(frequency, psd, *BAND)


def _source_band(folder, name):
    """Band powers of the whole output noise and of the source's share."""
    frequency, total, source = measure.read_wrdata(folder / name, ["frequency", "onoise_spectrum", "onoise_rsrc"])
    return measure.band_power(frequency, total, *BAND), measure.band_power(frequency, source, *BAND)


def hot_step_k(hot, reference, source):
    """Antenna-referred noise step, 290 K (P_hot - P_ref) / P_src."""
    for name, value in (("hot", hot), ("reference", reference), ("source", source)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"band power {name} is {value!r}, not a positive number")
    return SOURCE_KELVIN * (hot - reference) / source


def _source_band_at(folder, run):
    """Band power of the source's share in one temperature run, after checking that run's die temperature."""
    frequency, total, source, die = measure.read_wrdata(folder / f"hot_source_{run}.txt",
                                                        ["frequency", "onoise_spectrum", "onoise_rsrc", "die_c"])
    wanted = DIE_TEMPERATURES_C[run]
    if not np.all(np.abs(die - wanted) <= DIE_TOLERANCE_C):
        raise ValueError(f"the {run} run of the hot bench ran at {die.min():g} to {die.max():g} C, not at {wanted:g} C")
    return measure.band_power(frequency, total, *BAND), measure.band_power(frequency, source, *BAND)


def temperature_coefficient(steps):
    """Slope of the hot step in K per K between the cold and warm runs."""
    span = DIE_TEMPERATURES_C["warm"] - DIE_TEMPERATURES_C["cold"]
    return (steps["warm"] - steps["cold"]) / span


def hot(folder):
    steps = {}
    for run in SUPPLIES + tuple(DIE_TEMPERATURES_C):
        if run in DIE_TEMPERATURES_C:
            _, source = _source_band_at(folder, run)
        else:
            _, source = _source_band(folder, f"hot_source_{run}.txt")
        steps[run] = hot_step_k(_band(folder, f"hot_hot_{run}.txt"),
                                _band(folder, f"hot_reference_{run}.txt"), source)
    antenna, source = _source_band(folder, "hot_source_corner.txt")
    leak = SOURCE_KELVIN * (_band(folder, "hot_leak_corner.txt") - antenna) / source
    if steps["corner"] <= 0:
        raise ValueError(f"the hot state lowers the output noise ({steps['corner']:.4g} K)")
    return {"dt_hot_k": steps["corner"],
            "dt_hot_low_k": steps["low"],
            "dt_hot_high_k": steps["high"],
            "dt_supply_pct": 100 * abs(steps["high"] - steps["low"]) / steps["corner"],
            "dt_hot_0c_k": steps["cold"],
            "dt_hot_85c_k": steps["warm"],
            "dt_hot_tc_k_per_k": temperature_coefficient(steps),
            "leak_k": abs(leak),
            **ext(folder)}


# -----------------------------------------------------------------------------
# Ext state
# -----------------------------------------------------------------------------
# pad2's matched source stays at the die temperature, and each file that
# holds its share carries that temperature; the antenna's source share is
# taken at 290 K. The leak is that of a 15 dB ENR source, which sits 290 K
# times its ENR above 290 K (9460 K).
EXT_ENR_DB = 15.0
EXT_SOURCE_KELVIN = 290.0 * (1.0 + 10.0 ** (EXT_ENR_DB / 10.0))
EXT_LEAK_STATES = ("ant", "reference", "hot")


def _pad2_share_per_kelvin(folder, name, total=False):
    """Band power of pad2's source per kelvin of it, and the whole band power if asked."""
    columns = ["frequency"] + (["onoise_spectrum"] if total else []) + ["onoise_rpad2", "die_c"]
    values = measure.read_wrdata(folder / name, columns)
    frequency, share, die = values[0], values[-2], values[-1]
    if np.ptp(die) > DIE_TOLERANCE_C:
        raise ValueError(f"{name}: the die temperature moves over the sweep")
    kelvin = float(die.mean()) + 273.15
    per_kelvin = measure.band_power(frequency, share, *BAND) / kelvin
    if not per_kelvin > 0:
        raise ValueError(f"{name}: pad2's source share is {per_kelvin!r}, not a positive number")
    if total:
        return per_kelvin, measure.band_power(frequency, values[1], *BAND), kelvin
    return per_kelvin


def ext(folder):
    """Ext-state figures from the hot bench's files."""
    _, source = _source_band(folder, "hot_source_corner.txt")
    per_kelvin = source / SOURCE_KELVIN
    coupling, ext_total, kelvin = _pad2_share_per_kelvin(folder, "ext_ext_corner.txt", total=True)
    coupling /= per_kelvin
    leaks = [(EXT_SOURCE_KELVIN - SOURCE_KELVIN) * _pad2_share_per_kelvin(folder, f"ext_leak_{state}.txt") / per_kelvin
             for state in EXT_LEAK_STATES]
    # the ext state with pad2's source moved from the die temperature to 290 K
    ext_290 = ext_total + coupling * per_kelvin * (SOURCE_KELVIN - kelvin)
    reference = _band(folder, "hot_reference_corner.txt")
    figures = {"ext_coupling": coupling,
               "ext_leak_k": measure.worst(leaks, "max"),
               "ext_noise_k": SOURCE_KELVIN * ext_290 / source,
               "ext_step_k": SOURCE_KELVIN * (ext_290 - reference) / source,
               "ext_dt_hot_k": hot_step_k(_band(folder, "ext_hot_corner.txt"), ext_total, source)}
    for run in DIE_TEMPERATURES_C:
        _, source_run = _source_band_at(folder, run)
        share, _, _ = _pad2_share_per_kelvin(folder, f"ext_ext_{run}.txt", total=True)
        figures[f"ext_coupling_{run}"] = share / (source_run / SOURCE_KELVIN)
    span = DIE_TEMPERATURES_C["warm"] - DIE_TEMPERATURES_C["cold"]
    figures["ext_coupling_tc_pct_per_k"] = (100 * (figures["ext_coupling_warm"] - figures["ext_coupling_cold"])
                                            / span / coupling)
    return figures


# -----------------------------------------------------------------------------
# Wake-up from standby
# -----------------------------------------------------------------------------
# en rises at 200 ns; the tone comes in 16 ns bursts whose last 8 ns are
# fitted, ending at these times after en rises
EN_RISE_S = 200e-9
BURST_ENDS_S = (0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6, 0.8e-6, 1.0e-6, 1.25e-6, 1.5e-6, 2.0e-6, 3.0e-6)
BURST_FIT_S = 8e-9
WAKE_TOLERANCE_DB = 0.1


def wake_time(ends, gains, tolerance=WAKE_TOLERANCE_DB):
    """First burst from which every later one is within tolerance of the last."""
    ends = list(ends)
    gains = list(gains)
    if len(ends) != len(gains) or len(ends) < 2:
        raise ValueError("wake-up needs the same number of burst times and gains, two or more")
    settled = gains[-1]
    wake = ends[-1]
    for end, gain in zip(reversed(ends), reversed(gains)):
        if abs(gain - settled) > tolerance:
            break
        wake = end
    return wake


def standby(folder):
    time, differential, enable = measure.read_wrdata(folder / "standby_wake.txt",
                                                     ["time", "v(outp)-v(outn)", "v(en)"])
    high = enable > 0.5 * enable.max()
    if high[0] or not high.any():
        raise ValueError("en does not rise in the wake-up run")
    rise = float(time[np.argmax(high)])
    if abs(rise - EN_RISE_S) > 2e-9:
        raise ValueError(f"en rises at {rise * 1e9:.1f} ns, not at {EN_RISE_S * 1e9:.0f} ns")
    gains = []
    for end in BURST_ENDS_S:
        stop = EN_RISE_S + end
        amplitude = measure.tone_amplitude(time, differential, TONE_HZ, stop - BURST_FIT_S, stop)
        gains.append(20 * math.log10(2 * amplitude / TONE_EMF))
    return {"wake_us": wake_time(BURST_ENDS_S, gains) * 1e6,
            "wake_gain_db": gains[-1],
            "wake_first_error_db": gains[0] - gains[-1]}


# -----------------------------------------------------------------------------
# Mixed-mode stability
# -----------------------------------------------------------------------------
# The ext state's port 1 is pad2, with the antenna pad on its source.
PORT1_NODE = {"ant": "v(pad)", "ref": "v(pad)", "ext": "v(pad2)"}


def _two_port(folder, state):
    node = PORT1_NODE[state]
    frequency, pad_a, out_a = measure.read_wrdata(folder / f"{state}_port1.txt", ["frequency", node, "v(outp)-v(outn)"])
    check, pad_b, out_b = measure.read_wrdata(folder / f"{state}_port2.txt", ["frequency", node, "v(outp)-v(outn)"])
    if frequency.shape != check.shape or not np.allclose(frequency, check, rtol=1e-9):
        raise ValueError(f"the two {state} runs were not taken at the same frequencies")
    z = measure.z_from_drives(pad_a, out_a, pad_b, out_b, 1.0, 1.0)
    return frequency, measure.s_from_z(z, PORT_OHMS)


def stability(folder):
    figures = {}
    for state in ("ant", "ref", "ext"):
        frequency, s = _two_port(folder, state)
        figures[f"k_min_{state}"] = measure.worst(measure.rollett_k(s), "min")
        figures[f"delta_max_{state}"] = measure.worst(measure.delta_magnitude(s), "max")
        figures[f"mu_min_{state}"] = measure.worst(measure.mu_factor(s), "min")
    # pad2's reflection over the band in the ext state
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if not inside.any():
        raise ValueError("ext_port1.txt holds no point inside the band")
    figures["s11_pad2_db"] = measure.worst(20 * np.log10(np.abs(s[inside, 0, 0])), "max")
    return figures


# -----------------------------------------------------------------------------
# Dicke transient
# -----------------------------------------------------------------------------
def tran(folder):
    time, differential, _, supply = measure.read_wrdata(
        folder / "tran.txt", ["time", "v(outp)-v(outn)", "v(dicke)", "supply"])

    def gains(windows):
        return [20 * math.log10(2 * measure.tone_amplitude(time, differential, TONE_HZ, start, stop) / TONE_EMF)
                for start, stop in windows]

    def power_mw(edges):
        return [measure.window_average(time, supply, edge, edge + HALF_PERIOD_S) * 1e3 for edge in edges]

    antenna, reference, hot = gains(ANTENNA_WINDOWS), gains(REFERENCE_WINDOWS), gains(HOT_WINDOWS)
    shut = measure.worst(reference + hot, "max")

    # settling after each edge, to 0.1 percent of the antenna-state tone
    tolerance = 1e-3 * TONE_EMF * 10 ** (measure.worst(antenna, "min") / 20) / 2

    def settling(edges):
        return [measure.settling_time(time, differential, TONE_HZ, edge + EDGE_S, edge + HALF_PERIOD_S,
                                      edge + HALF_PERIOD_S - SETTLED_S, tolerance) * 1e9
                for edge in edges]

    states = {"ant": power_mw(ANTENNA_EDGES), "ref": power_mw(REFERENCE_EDGES), "hot": power_mw(HOT_EDGES)}
    figures = {"gain_ant_db": measure.worst(antenna, "min"),
               "gain_ref_db": measure.worst(reference, "max"),
               "gain_hot_db": measure.worst(hot, "max"),
               "contrast_db": measure.worst(antenna, "min") - shut,
               "settle_ns": measure.worst(settling(SETTLING_EDGES), "max"),
               "settle_hot_ns": measure.worst(settling(HOT_CHANGES), "max")}
    for state, values in states.items():
        figures[f"power_{state}_mw"] = measure.worst(values, "max")
    figures["power_state_max_mw"] = measure.worst([figures[f"power_{state}_mw"] for state in states], "max")
    figures["hot_level_pct"] = hot_level_error_pct(folder)
    return figures


def hot_level_error_pct(folder):
    """Largest error of the injector's current into p2 at the end of the
    blanking after each hot edge, in percent of its on-off step."""
    time, current = measure.read_wrdata(folder / "inj.txt", ["time", "i_inj"])
    cycle = 1.0 / TONE_HZ
    settled, early = [], []
    for edge in HOT_LEVEL_EDGES:
        end = edge + HALF_PERIOD_S
        settled.append(measure.window_average(time, current, end - SETTLED_S, end))
        read = edge + EDGE_S + BLANKING_S
        early.append(measure.window_average(time, current, read - cycle / 2, read + cycle / 2))
    step = abs(settled[0] - settled[1])
    if not step > 0:
        raise ValueError("inj.txt: the injector current does not step between the hot edges")
    return measure.worst([abs(value - level) / step * 100 for value, level in zip(early, settled)], "max")


# -----------------------------------------------------------------------------
# ESD zap
# -----------------------------------------------------------------------------
# The deck runs each zap with dicke (and en) at 0 or 1 and the trim at code 0
# or 15, then with hot and en high and dicke at 0 or 1 (h0t15, h1t15); the
# specification's peak is the unpowered case, dicke at 0.
ESD_STATES = ("d0t0", "d0t15", "d1t0", "d1t15", "h0t15", "h1t15")
ESD_FIGURES = ("vpad_peak", "vds_ant_max", "vdd_peak", "dup_drop", "vpad_neg",
               "i_dup", "i_clamp", "i_primary_pos", "i_ant_pos", "i_mref_pos", "i_rref_pos",
               "i_ddn", "i_switch", "i_primary_neg", "i_mref_neg", "i_rref_neg",
               "i_inj_pos", "i_inj_neg", "v_inj_pos", "v_inj_neg",
               "i_strap_pos", "i_strap_neg", "i_vsw_pos", "i_vsw_neg", "i_vesd_pos")


def esd_states(folder, name="esd_states.txt", states=ESD_STATES, figures=ESD_FIGURES):
    """{figure: {state: value}} from a zap deck's states file, every figure in every state."""
    table = {}
    for number, line in enumerate((folder / name).read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        figure, _, state = key.strip().rpartition("_")
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or figure not in figures or state not in states or not math.isfinite(number_value):
            raise ValueError(f"{name} line {number} is not 'figure_state = number': {line!r}")
        table.setdefault(figure, {})[state] = number_value
    for figure in figures:
        missing = [state for state in states if state not in table.get(figure, {})]
        if missing:
            raise ValueError(f"{name} holds no {figure} for {', '.join(missing)}")
    return table


def esd(folder):
    table = esd_states(folder)

    def over(figure, states, kind="max"):
        return measure.worst([table[figure][state] for state in states], kind)

    unpowered = [state for state in ESD_STATES if state.startswith("d0")]
    reference = [state for state in ESD_STATES if state.startswith("d1")]
    hot = [state for state in ESD_STATES if state.startswith("h")]
    figures = {"vpad_peak_v": over("vpad_peak", unpowered),
               "dup_drop_v": over("dup_drop", unpowered),
               "vpad_neg_v": over("vpad_neg", ESD_STATES, "min"),
               "vpad_peak_dicke1_v": over("vpad_peak", reference),
               "vds_ant_max_v": over("vds_ant_max", reference),
               "vdd_peak_dicke1_v": over("vdd_peak", reference),
               "vpad_peak_hot_v": over("vpad_peak", hot),
               "i_inj_ma": 1e3 * max(over("i_inj_pos", ESD_STATES), over("i_inj_neg", ESD_STATES)),
               "v_inj_max_v": max(over("v_inj_pos", ESD_STATES), over("v_inj_neg", ESD_STATES))}
    for figure in ESD_FIGURES:
        if figure.startswith("i_"):
            figures[f"{figure}_a"] = over(figure, ESD_STATES)
    return figures


# The second pad's zap: ext, dicke and en low (x0) or high (x1), the macro
# unpowered.
EXTZAP_STATES = ("x0", "x1")
EXTZAP_FIGURES = ("vpad2_peak", "vdd2_peak", "vpad2_neg", "i_dup2", "i_clamp2", "i_ddn2", "i_ret2",
                  "i_sx_pos", "i_sx_neg", "i_px_pos", "i_px_neg", "i_vdd2_pos", "i_inj2_pos", "i_inj2_neg",
                  "i_sh_pos", "i_sh_neg", "vgd_sx_pos", "vgd_sx_neg")


def extzap(folder):
    table = esd_states(folder, "extzap_states.txt", EXTZAP_STATES, EXTZAP_FIGURES)

    def over(figure, kind="max"):
        return measure.worst([table[figure][state] for state in EXTZAP_STATES], kind)

    figures = {"vpad2_peak_v": over("vpad2_peak"),
               "vpad2_neg_v": over("vpad2_neg", "min"),
               "vdd2_peak_v": over("vdd2_peak"),
               "i_sx_ma": 1e3 * max(over("i_sx_pos"), over("i_sx_neg")),
               "vgd_sx_v": max(over("vgd_sx_pos"), over("vgd_sx_neg"))}
    for figure in EXTZAP_FIGURES:
        if figure.startswith("i_"):
            figures[f"{figure}_a"] = over(figure)
    return figures


BENCHES = {"esd": esd, "extzap": extzap, "noise": noise, "hot": hot, "standby": standby, "stability": stability,
           "tran": tran}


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
