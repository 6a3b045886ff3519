# =============================================================================
# test_post.py    Bench figures from synthetic output files
# =============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ugaro import measure, post

ROOT = Path(__file__).resolve().parent.parent
KT0R = 4 * measure.BOLTZMANN * 290.0 * 50.0


def write_table(path, names, columns):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def complex_columns(values):
    return [values.real, values.imag]


# -----------------------------------------------------------------------------
# Noise figure
# -----------------------------------------------------------------------------
def noise_files(folder, total_over_source, share_scale=1.0):
    frequency = np.linspace(1.3e9, 1.5e9, 21)
    gain2 = np.linspace(200.0, 100.0, 21)
    source = KT0R * gain2 * share_scale
    total = KT0R * gain2 * total_over_source
    referred = total / gain2
    write_table(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_rsrc"],
                [frequency, total, referred, source])
    write_table(folder / "noise_ref.txt", ["frequency", "onoise_spectrum"], [frequency, total / 2])


def test_noise_figure_worst_over_band(tmp_path):
    noise_files(tmp_path, np.linspace(2.0, 3.0, 21))
    figures = post.noise(tmp_path)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert figures["output_ant_dbm"] - figures["output_ref_dbm"] == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_noise_share_off_fails(tmp_path):
    noise_files(tmp_path, np.full(21, 2.0), share_scale=2.0)
    with pytest.raises(measure.NoiseShareError):
        post.noise(tmp_path)


def test_missing_file_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ugaro.post", "noise", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "error" in done.stderr


# -----------------------------------------------------------------------------
# Stability
# -----------------------------------------------------------------------------
def port_files(folder, state, z, frequency=None):
    frequency = np.logspace(7, 10, len(z)) if frequency is None else frequency
    node = "v(pad2)" if state == "ext" else "v(pad)"
    names = ["frequency", node, node, "v(outp)-v(outn)", "v(outp)-v(outn)"]
    write_table(folder / f"{state}_port1.txt", names,
                [frequency, *complex_columns(z[:, 0, 0]), *complex_columns(z[:, 1, 0])])
    write_table(folder / f"{state}_port2.txt", names,
                [frequency, *complex_columns(z[:, 0, 1]), *complex_columns(z[:, 1, 1])])


def amplifier(points, feedback):
    z = np.zeros((points, 2, 2), dtype=complex)
    z[:, 0, 0] = 50.0
    z[:, 1, 1] = 100.0
    z[:, 1, 0] = 300.0
    z[:, 0, 1] = feedback
    return z


# pad2's two-port: points below, inside and above the band, with the
# reflection worst outside the band
EXT_FREQUENCY = np.array([1e7, 1.3e9, 1.4e9, 1.5e9, 1e10])


def ext_ports(folder, z11=(1000.0, 100.0, 150.0, 80.0, 1000.0)):
    z = amplifier(len(EXT_FREQUENCY), 0.1)
    z[:, 0, 0] = z11
    port_files(folder, "ext", z, EXT_FREQUENCY)
    return z


def test_pad2_reflection_is_the_worst_inside_the_band(tmp_path):
    port_files(tmp_path, "ant", amplifier(4, 1.0))
    port_files(tmp_path, "ref", amplifier(4, 1.0))
    z = ext_ports(tmp_path)
    expected = 20 * np.log10(np.abs(measure.s_from_z(z, (50.0, 100.0))[2, 0, 0]))
    assert post.stability(tmp_path)["s11_pad2_db"] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_pad2_reflection_with_its_worst_point_moved(tmp_path):
    port_files(tmp_path, "ant", amplifier(4, 1.0))
    port_files(tmp_path, "ref", amplifier(4, 1.0))
    z = ext_ports(tmp_path, z11=(1000.0, 150.0, 100.0, 60.0, 1000.0))
    expected = 20 * np.log10(np.abs(measure.s_from_z(z, (50.0, 100.0))[1, 0, 0]))
    assert post.stability(tmp_path)["s11_pad2_db"] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_missing_ext_run_fails(tmp_path):
    port_files(tmp_path, "ant", amplifier(4, 1.0))
    port_files(tmp_path, "ref", amplifier(4, 1.0))
    with pytest.raises(ValueError):
        post.stability(tmp_path)


def test_k_is_the_least_over_frequency_in_each_state(tmp_path):
    feedback = np.array([1.0, 8.0, 2.0, 0.5])
    port_files(tmp_path, "ant", amplifier(4, feedback))
    port_files(tmp_path, "ref", amplifier(4, feedback[::-1] / 4))
    ext_ports(tmp_path)
    figures = post.stability(tmp_path)
    expected = measure.rollett_k(measure.s_from_z(amplifier(4, feedback), (50.0, 100.0)))
    assert figures["k_min_ant"] == pytest.approx(expected.min(), rel=1e-9)
    assert figures["k_min_ant"] == pytest.approx(expected[1], rel=1e-9)
    assert figures["k_min_ref"] > figures["k_min_ant"]
    s = measure.s_from_z(amplifier(4, feedback), (50.0, 100.0))
    assert figures["delta_max_ant"] == pytest.approx(measure.delta_magnitude(s).max(), rel=1e-9)
    assert figures["mu_min_ant"] == pytest.approx(measure.mu_factor(s).min(), rel=1e-9)


def test_swapped_port_files_give_another_k(tmp_path):
    z = amplifier(3, np.array([20.0, 20.0, 20.0]))
    z[:, 1, 1] = 400.0
    port_files(tmp_path, "ant", z)
    port_files(tmp_path, "ref", z)
    ext_ports(tmp_path)
    (tmp_path / "ref_port1.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "ref_port2.txt").rename(tmp_path / "ref_port1.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "ref_port2.txt")
    figures = post.stability(tmp_path)
    assert figures["k_min_ant"] != pytest.approx(figures["k_min_ref"], rel=1e-3)


# -----------------------------------------------------------------------------
# Dicke transient
# -----------------------------------------------------------------------------
def dicke_file(folder, antenna_peak, reference_peak, hot_peak=None, powers=(0.018, 0.018, 0.018)):
    time = np.arange(0, 350e-9 + 5e-12, 10e-12)
    half = time // 50e-9
    reference = (half % 2) == 1
    hot = half == 5
    peak = np.where(reference, reference_peak, antenna_peak)
    peak = np.where(hot, reference_peak if hot_peak is None else hot_peak, peak)
    supply = np.where(reference, powers[1], powers[0])
    supply = np.where(hot, powers[2], supply)
    voltage = peak * np.sin(2 * math.pi * post.TONE_HZ * time) + 0.01
    write_table(folder / "tran.txt", ["time", "v(outp)-v(outn)", "v(dicke)", "supply"],
                [time, voltage, reference * 1.8, supply])
    injector_file(folder, time)


def injector_file(folder, time, rise=0.0, fall=0.0, tau=5e-9, level=2.4e-4):
    # hot branch current, stepping at the middle of the 1 ns Dicke edges at
    # 250 and 300 ns, each edge settling with its own exponential tail in
    # fractions of the step
    on = (time >= 250.5e-9) & (time < 300.5e-9)
    after = (time >= 300.5e-9)
    current = np.where(on, level * (1 + rise * np.exp(-(time - 250.5e-9) / tau)), 0.0)
    current = np.where(after, level * fall * np.exp(-(time - 300.5e-9) / tau), current)
    write_table(folder / "inj.txt", ["time", "i_inj"], [time, current])


def test_tone_gain_and_contrast(tmp_path):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002)
    figures = post.tran(tmp_path)
    assert figures["gain_ant_db"] == pytest.approx(20 * math.log10(2 * 0.05 / post.TONE_EMF), abs=0.01)
    assert figures["contrast_db"] == pytest.approx(20 * math.log10(0.05 / 0.002), abs=0.01)


def test_windows_skip_the_blanking_after_each_edge(tmp_path):
    # a burst in the 15 ns after each edge must not reach the figures
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    for row in rows:
        if (row[0] % 50e-9) < 15e-9 and row[0] > 50e-9:
            row[1] += 0.5 * math.sin(2 * math.pi * post.TONE_HZ * row[0])
    path.write_text("\n".join([lines[0]] + [" ".join(f"{value:.10e}" for value in row) for row in rows]) + "\n")
    figures = post.tran(tmp_path)
    assert figures["contrast_db"] == pytest.approx(20 * math.log10(0.05 / 0.002), abs=0.01)
    assert 14.0 <= figures["settle_ns"] <= 14.0 + 2 / post.TONE_HZ * 1e9
    assert all(start - edge > 0.999 * post.BLANKING_S for (start, _), edge in zip(post.ANTENNA_WINDOWS, (101e-9, 201e-9)))
    assert 14.0 <= figures["settle_hot_ns"] <= 14.0 + 2 / post.TONE_HZ * 1e9


def test_swapped_states_give_negative_contrast(tmp_path):
    dicke_file(tmp_path, antenna_peak=0.002, reference_peak=0.05)
    assert post.tran(tmp_path)["contrast_db"] == pytest.approx(-20 * math.log10(25), abs=0.01)


def test_hot_state_gain_is_its_own(tmp_path):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002, hot_peak=0.004)
    figures = post.tran(tmp_path)
    assert figures["gain_hot_db"] == pytest.approx(20 * math.log10(2 * 0.004 / post.TONE_EMF), abs=0.01)
    assert figures["gain_ref_db"] == pytest.approx(20 * math.log10(2 * 0.002 / post.TONE_EMF), abs=0.01)
    assert figures["contrast_db"] == pytest.approx(20 * math.log10(0.05 / 0.004), abs=0.01)


@pytest.mark.parametrize("powers", [(0.018, 0.019, 0.020), (0.020, 0.019, 0.018)])
def test_power_of_each_state(tmp_path, powers):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002, powers=powers)
    figures = post.tran(tmp_path)
    for state, watts in zip(("ant", "ref", "hot"), powers):
        assert figures[f"power_{state}_mw"] == pytest.approx(watts * 1e3, rel=0.02)
    assert figures["power_state_max_mw"] == pytest.approx(20.0, rel=0.02)


def test_hot_level_known_answer(tmp_path):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002)
    time = np.arange(0, 350e-9 + 5e-12, 10e-12)
    injector_file(tmp_path, time, rise=0.02)
    expected = 0.02 * math.exp(-(post.EDGE_S / 2 + post.BLANKING_S) / 5e-9) * 100
    assert post.tran(tmp_path)["hot_level_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("rise, fall", [(0.02, -0.05), (-0.05, 0.02)])
def test_hot_level_takes_the_worse_edge(tmp_path, rise, fall):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002)
    time = np.arange(0, 350e-9 + 5e-12, 10e-12)
    injector_file(tmp_path, time, rise=rise, fall=fall)
    expected = 0.05 * math.exp(-(post.EDGE_S / 2 + post.BLANKING_S) / 5e-9) * 100
    assert post.tran(tmp_path)["hot_level_pct"] == pytest.approx(expected, rel=0.02)


def test_hot_level_without_a_step_fails(tmp_path):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002)
    time = np.arange(0, 350e-9 + 5e-12, 10e-12)
    injector_file(tmp_path, time, level=0.0)
    with pytest.raises(ValueError):
        post.tran(tmp_path)


def test_hot_level_missing_file_fails(tmp_path):
    dicke_file(tmp_path, antenna_peak=0.05, reference_peak=0.002)
    (tmp_path / "inj.txt").unlink()
    with pytest.raises((OSError, ValueError)):
        post.tran(tmp_path)


def test_window_average_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time * 1e6
    assert measure.window_average(time, ramp, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(ValueError):
        measure.window_average(time, ramp, 0.6e-6, 0.2e-6)
    with pytest.raises(ValueError):
        measure.window_average(time, ramp, 0.5e-6, 1.5e-6)


# -----------------------------------------------------------------------------
# Hot reference state
# -----------------------------------------------------------------------------
def hot_files(folder, steps=None, leak=0.0, source_level=1e-12, reference_level=3e-12, die=None):
    frequency = np.linspace(1.3e9, 1.5e9, 21)
    flat = np.ones_like(frequency)
    steps = steps or {"corner": 200.0, "low": 199.0, "high": 201.0}
    steps = {"cold": 170.0, "warm": 255.0, **steps}
    die = die or {"cold": 0.0, "warm": 85.0}
    for run, step in steps.items():
        source = source_level * flat
        total = 2.5 * source_level * flat
        if run in die:
            write_table(folder / f"hot_source_{run}.txt", ["frequency", "onoise_spectrum", "onoise_rsrc", "die_c"],
                        [frequency, total, source, die[run] * flat])
        else:
            write_table(folder / f"hot_source_{run}.txt", ["frequency", "onoise_spectrum", "onoise_rsrc"],
                        [frequency, total, source])
        write_table(folder / f"hot_reference_{run}.txt", ["frequency", "onoise_spectrum"],
                    [frequency, reference_level * flat])
        write_table(folder / f"hot_hot_{run}.txt", ["frequency", "onoise_spectrum"],
                    [frequency, (reference_level + step / 290.0 * source_level) * flat])
    write_table(folder / "hot_leak_corner.txt", ["frequency", "onoise_spectrum"],
                [frequency, (2.5 * source_level + leak / 290.0 * source_level) * flat])
    ext_files(folder, source_level=source_level, reference_level=reference_level)


def ext_files(folder, coupling=None, leaks=None, ext_hot=250.0, ext_excess=30.0,
              source_level=1e-12, reference_level=3e-12, die_c=27.0):
    # pad2's share per kelvin of its source is coupling times the antenna
    # source's per kelvin; the ext state's total holds that share at the die
    # temperature and ext_excess kelvin above the reference state at 290 K
    frequency = np.linspace(1.3e9, 1.5e9, 21)
    flat = np.ones_like(frequency)
    per_kelvin = source_level / 290.0
    coupling = coupling or {"corner": 0.34, "cold": 0.35, "warm": 0.32}
    leaks = leaks or {"ant": 0.1, "reference": 0.3, "hot": 0.2}
    for state, kelvin in leaks.items():
        # excess of a 15 dB ENR source over 290 K
        share = kelvin / (290.0 * 10 ** 1.5) * per_kelvin * (die_c + 273.15)
        write_table(folder / f"ext_leak_{state}.txt", ["frequency", "onoise_rpad2", "die_c"],
                    [frequency, share * flat, die_c * flat])
    for run, die in (("corner", die_c), ("cold", 0.0), ("warm", 85.0)):
        share = coupling[run] * per_kelvin * (die + 273.15)
        total = (reference_level + ext_excess * per_kelvin
                 + coupling[run] * per_kelvin * (die + 273.15 - 290.0))
        write_table(folder / f"ext_ext_{run}.txt", ["frequency", "onoise_spectrum", "onoise_rpad2", "die_c"],
                    [frequency, total * flat, share * flat, die * flat])
        if run == "corner":
            write_table(folder / "ext_hot_corner.txt", ["frequency", "onoise_spectrum"],
                        [frequency, (total + ext_hot * per_kelvin) * flat])


def test_hot_step_known_answer(tmp_path):
    hot_files(tmp_path, leak=0.4)
    figures = post.hot(tmp_path)
    assert figures["dt_hot_k"] == pytest.approx(200.0, rel=1e-6)
    assert figures["dt_supply_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["leak_k"] == pytest.approx(0.4, rel=1e-4)


def test_ext_coupling_known_answer(tmp_path):
    hot_files(tmp_path)
    figures = post.hot(tmp_path)
    assert figures["ext_coupling"] == pytest.approx(0.34, rel=1e-6)
    assert figures["ext_coupling_cold"] == pytest.approx(0.35, rel=1e-6)
    assert figures["ext_coupling_warm"] == pytest.approx(0.32, rel=1e-6)
    assert figures["ext_coupling_tc_pct_per_k"] == pytest.approx(100 * -0.03 / 85 / 0.34, rel=1e-6)


def test_ext_state_noise_and_hot_step(tmp_path):
    hot_files(tmp_path)
    figures = post.hot(tmp_path)
    assert figures["ext_dt_hot_k"] == pytest.approx(250.0, rel=1e-6)
    assert figures["ext_step_k"] == pytest.approx(30.0, rel=1e-6)
    assert figures["ext_noise_k"] == pytest.approx(3.0 * 290.0 + 30.0, rel=1e-6)


@pytest.mark.parametrize("leaks", [{"ant": 0.1, "reference": 0.45, "hot": 0.2},
                                   {"ant": 0.45, "reference": 0.2, "hot": 0.1}])
def test_ext_leak_is_the_largest_state(tmp_path, leaks):
    hot_files(tmp_path)
    ext_files(tmp_path, leaks=leaks)
    assert post.hot(tmp_path)["ext_leak_k"] == pytest.approx(0.45, rel=1e-6)


def test_ext_missing_share_fails(tmp_path):
    hot_files(tmp_path)
    (tmp_path / "ext_leak_hot.txt").unlink()
    with pytest.raises(ValueError):
        post.hot(tmp_path)


def test_ext_share_of_zero_fails(tmp_path):
    hot_files(tmp_path)
    frequency = np.linspace(1.3e9, 1.5e9, 21)
    write_table(tmp_path / "ext_ext_warm.txt", ["frequency", "onoise_spectrum", "onoise_rpad2", "die_c"],
                [frequency, 3e-12 * np.ones(21), np.zeros(21), 85.0 * np.ones(21)])
    with pytest.raises(ValueError):
        post.hot(tmp_path)


def test_hot_supply_change_in_either_order(tmp_path):
    hot_files(tmp_path, steps={"corner": 180.0, "low": 183.6, "high": 180.0})
    assert post.hot(tmp_path)["dt_supply_pct"] == pytest.approx(2.0, rel=1e-6)


def test_hot_state_below_reference_fails(tmp_path):
    hot_files(tmp_path, steps={"corner": -50.0, "low": -50.0, "high": -50.0})
    with pytest.raises(ValueError):
        post.hot(tmp_path)


def test_hot_temperature_coefficient_known_answer(tmp_path):
    hot_files(tmp_path)
    figures = post.hot(tmp_path)
    assert figures["dt_hot_0c_k"] == pytest.approx(170.0, rel=1e-6)
    assert figures["dt_hot_85c_k"] == pytest.approx(255.0, rel=1e-6)
    assert figures["dt_hot_tc_k_per_k"] == pytest.approx(1.0, rel=1e-6)


def test_hot_temperature_coefficient_sign(tmp_path):
    hot_files(tmp_path, steps={"corner": 200.0, "low": 199.0, "high": 201.0, "cold": 255.0, "warm": 170.0})
    assert post.hot(tmp_path)["dt_hot_tc_k_per_k"] == pytest.approx(-1.0, rel=1e-6)


def test_hot_run_left_at_the_corner_temperature_fails(tmp_path):
    hot_files(tmp_path, die={"cold": 27.0, "warm": 85.0})
    with pytest.raises(ValueError, match="cold"):
        post.hot(tmp_path)


def test_hot_run_without_its_die_temperature_fails(tmp_path):
    hot_files(tmp_path)
    frequency = np.linspace(1.3e9, 1.5e9, 21)
    write_table(tmp_path / "hot_source_warm.txt", ["frequency", "onoise_spectrum", "onoise_rsrc"],
                [frequency, 2.5e-12 * np.ones(21), 1e-12 * np.ones(21)])
    with pytest.raises(ValueError):
        post.hot(tmp_path)


def test_hot_missing_file_fails(tmp_path):
    hot_files(tmp_path)
    (tmp_path / "hot_hot_low.txt").unlink()
    with pytest.raises((ValueError, FileNotFoundError, OSError)):
        post.hot(tmp_path)


def test_hot_missing_temperature_run_fails(tmp_path):
    hot_files(tmp_path)
    (tmp_path / "hot_reference_cold.txt").unlink()
    with pytest.raises((ValueError, FileNotFoundError, OSError)):
        post.hot(tmp_path)


# -----------------------------------------------------------------------------
# Wake-up from standby
# -----------------------------------------------------------------------------
def wake_file(folder, settle_s, en_rise=200e-9):
    time = np.arange(0, 3.2e-6 + 5e-12, 10e-12)
    enable = np.where(time >= en_rise, 1.8, 0.0)
    since = np.clip(time - en_rise, 0, None)
    # gain 1 dB low until settle_s after en rises, then settled
    peak = 0.05 * np.where(since < settle_s, 10 ** (-1 / 20), 1.0)
    voltage = peak * np.sin(2 * math.pi * post.TONE_HZ * time)
    write_table(folder / "standby_wake.txt", ["time", "v(outp)-v(outn)", "v(en)"], [time, voltage, enable])


def test_wake_time_known_answer(tmp_path):
    wake_file(tmp_path, settle_s=0.55e-6)
    figures = post.standby(tmp_path)
    assert figures["wake_us"] == pytest.approx(0.6)
    assert figures["wake_gain_db"] == pytest.approx(20 * math.log10(2 * 0.05 / post.TONE_EMF), abs=0.01)
    assert figures["wake_first_error_db"] == pytest.approx(-1.0, abs=0.01)


def test_wake_time_takes_the_last_excursion():
    ends = (1, 2, 3, 4, 5)
    assert post.wake_time(ends, [0.0, 1.0, 0.5, 1.02, 1.0]) == 4
    assert post.wake_time(ends, [1.0, 1.0, 0.5, 1.02, 1.0]) == 4
    assert post.wake_time(ends, [1.0, 1.05, 1.0, 1.02, 1.0]) == 1


def test_wake_without_en_edge_fails(tmp_path):
    wake_file(tmp_path, settle_s=0.3e-6, en_rise=5e-6)
    with pytest.raises(ValueError):
        post.standby(tmp_path)


def test_wake_with_en_edge_elsewhere_fails(tmp_path):
    wake_file(tmp_path, settle_s=0.3e-6, en_rise=400e-9)
    with pytest.raises(ValueError):
        post.standby(tmp_path)


# -----------------------------------------------------------------------------
# ESD zap
# -----------------------------------------------------------------------------
def esd_file(folder, value=lambda figure, state: 1.0, skip=()):
    lines = [""]
    for state in post.ESD_STATES:
        for figure in post.ESD_FIGURES:
            if (figure, state) not in skip:
                lines.append(f"{figure}_{state} = {value(figure, state):.6g}")
    (folder / "esd_states.txt").write_text("\n".join(lines) + "\n")


def test_esd_peak_is_the_unpowered_state(tmp_path):
    peaks = {"d0t0": 2.9, "d0t15": 3.1, "d1t0": 3.6, "d1t15": 3.4, "h0t15": 3.7, "h1t15": 3.65}
    esd_file(tmp_path, lambda figure, state: peaks[state] if figure == "vpad_peak" else 0.5)
    figures = post.esd(tmp_path)
    assert figures["vpad_peak_v"] == pytest.approx(3.1)
    assert figures["vpad_peak_dicke1_v"] == pytest.approx(3.6)
    assert figures["vpad_peak_hot_v"] == pytest.approx(3.7)


def test_esd_injector_current_is_the_largest_of_both_zaps_in_ma(tmp_path):
    current = {("i_inj_pos", "h1t15"): 2.5e-3, ("i_inj_neg", "d0t0"): 3.1e-3, ("i_inj_pos", "d1t0"): 1.2e-3}
    volts = {("v_inj_pos", "h1t15"): 2.4, ("v_inj_neg", "h0t15"): 1.1}
    esd_file(tmp_path, lambda figure, state: current.get((figure, state), volts.get((figure, state), 1e-6)))
    figures = post.esd(tmp_path)
    assert figures["i_inj_ma"] == pytest.approx(3.1)
    assert figures["v_inj_max_v"] == pytest.approx(2.4)


def test_esd_split_is_the_largest_over_states(tmp_path):
    switch = {"d0t0": 0.5, "d0t15": 0.51, "d1t0": 0.62, "d1t15": 0.6, "h0t15": 0.52, "h1t15": 0.61}
    esd_file(tmp_path, lambda figure, state: switch[state] if figure == "i_switch" else -1.2)
    figures = post.esd(tmp_path)
    assert figures["i_switch_a"] == pytest.approx(0.62)
    assert figures["vpad_neg_v"] == pytest.approx(-1.2)


def test_esd_missing_state_fails(tmp_path):
    esd_file(tmp_path, skip={("i_mref_neg", "d1t15")})
    with pytest.raises(ValueError, match="i_mref_neg"):
        post.esd(tmp_path)


def test_esd_unparsed_line_fails(tmp_path):
    esd_file(tmp_path)
    with (tmp_path / "esd_states.txt").open("a") as handle:
        handle.write("i_dup_d0t0 = nan\n")
    with pytest.raises(ValueError, match="line"):
        post.esd(tmp_path)


def test_esd_split_table_takes_both_zaps(tmp_path):
    from ugaro import esdsplit
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.1)):
        (tmp_path / corner).mkdir()
        esd_file(tmp_path / corner, lambda figure, state, scale=scale: scale * (0.7 if figure == "i_ant_pos" else 0.3))
    currents = esdsplit.split(tmp_path)
    assert currents["i_switch_a"][:2] == (pytest.approx(0.77), "ss_cold")
    assert currents["i_mref_a"][0] == pytest.approx(0.33)
