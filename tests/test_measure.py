# =============================================================================
# test_measure.py    Tests of the testbench measurements
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from ugaro import measure  # noqa: E402

NAN = float("nan")
INF = float("inf")


# =============================================================================
# Noise figure
# =============================================================================
def test_noise_figure_of_doubled_noise():
    source = np.array([1.0e-18, 3.3e-18, 7.5e-17])
    nf = measure.noise_figure_db(2.0 * source, source)
    assert nf == pytest.approx([3.0103] * 3, abs=1e-4)


def test_noise_figure_per_point():
    nf = measure.noise_figure_db([1e-17, 4e-17], [1e-17, 1e-17])
    assert nf == pytest.approx([0.0, 6.0206], abs=1e-4)


def test_noise_figure_below_source_fails():
    with pytest.raises(ValueError, match="below the source"):
        measure.noise_figure_db([1e-18, 1e-18], [1e-18, 2e-18])


# =============================================================================
# Source resistor share
# =============================================================================
RESISTANCE = 50.0
GAIN = np.array([4.0, 9.0, 16.0])
TOTAL = np.array([3.0e-18, 7.0e-18, 1.1e-17])
INPUT_REFERRED = TOTAL / GAIN
SOURCE = 4.0 * 1.380649e-23 * 290.0 * RESISTANCE * GAIN


def test_source_share_right():
    error = measure.source_share_error(SOURCE, TOTAL, INPUT_REFERRED, RESISTANCE)
    assert error < 1e-12
    assert measure.check_source_share(SOURCE, TOTAL, INPUT_REFERRED, RESISTANCE) < 1e-12


def test_source_share_within_tolerance():
    source = SOURCE * np.array([1.0, 1.005, 0.996])
    error = measure.check_source_share(source, TOTAL, INPUT_REFERRED, RESISTANCE)
    assert error == pytest.approx(0.005, rel=1e-9)


@pytest.mark.parametrize("source, total, input_referred, kelvin", [
    (2.0 * SOURCE, TOTAL, INPUT_REFERRED, 290.0),
    (0.5 * SOURCE, TOTAL, INPUT_REFERRED, 290.0),
    (SOURCE * np.array([1.0, 1.0, 1.02]), TOTAL, INPUT_REFERRED, 290.0),
    (SOURCE, INPUT_REFERRED, TOTAL, 290.0),
    (SOURCE, TOTAL, INPUT_REFERRED, 300.15),
])
def test_source_share_wrong_fails(source, total, input_referred, kelvin):
    with pytest.raises(measure.NoiseShareError):
        measure.check_source_share(source, total, input_referred, RESISTANCE, kelvin)


def test_source_share_off_by_two():
    error = measure.source_share_error(2.0 * SOURCE, TOTAL, INPUT_REFERRED, RESISTANCE)
    assert error == pytest.approx(1.0, rel=1e-9)


# =============================================================================
# Band power and dBm
# =============================================================================
FREQ = np.array([1.00e9, 1.12e9, 1.25e9, 1.31e9, 1.38e9, 1.47e9, 1.52e9, 1.70e9, 2.00e9])


def test_flat_band_power():
    psd = np.full(len(FREQ), 2.0e-18)
    assert measure.band_power(FREQ, psd, 1.3e9, 1.5e9) == pytest.approx(2.0e-18 * 0.2e9, rel=1e-12)


def test_sloped_band_power_edges():
    # A PSD linear in frequency is integrated exactly by the trapezoid rule,
    # so any fault at the band edges shows
    slope = 3.0e-27
    psd = slope * FREQ
    low, high = 1.3e9, 1.5e9
    exact = slope * (high ** 2 - low ** 2) / 2.0
    assert measure.band_power(FREQ, psd, low, high) == pytest.approx(exact, rel=1e-12)


def test_band_on_grid_points():
    psd = 1e-27 * FREQ
    exact = 1e-27 * (1.52e9 ** 2 - 1.12e9 ** 2) / 2.0
    assert measure.band_power(FREQ, psd, 1.12e9, 1.52e9) == pytest.approx(exact, rel=1e-12)


@pytest.mark.parametrize("low, high", [
    (1.3e9, 2.5e9),
    (0.5e9, 1.5e9),
    (2.1e9, 2.3e9),
    (1.5e9, 1.3e9),
    (1.4e9, 1.4e9),
])
def test_band_not_covered_fails(low, high):
    with pytest.raises(ValueError):
        measure.band_power(FREQ, np.full(len(FREQ), 1e-18), low, high)


def test_band_power_unsorted_frequency_fails():
    freq = FREQ.copy()
    freq[[3, 4]] = freq[[4, 3]]
    with pytest.raises(ValueError, match="increasing"):
        measure.band_power(freq, np.full(len(freq), 1e-18), 1.3e9, 1.5e9)


def test_dbm():
    # 1 mW into 50 ohm is 0.05 V^2
    assert measure.dbm(0.05, 50.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbm(0.1, 50.0) == pytest.approx(3.0103, abs=1e-4)
    assert measure.dbm(np.array([5e-3, 0.05]), 50.0) == pytest.approx([-10.0, 0.0], abs=1e-12)
    assert measure.dbm(0.05, 100.0) == pytest.approx(-3.0103, abs=1e-4)


# =============================================================================
# S-parameters
# =============================================================================
def test_matched_attenuator():
    # 6.02 dB T-pad for 50 ohm: arms of 50/3 ohm, shunt of 200/3 ohm
    arm, shunt = 50.0 / 3.0, 200.0 / 3.0
    z = np.array([[[arm + shunt, shunt], [shunt, arm + shunt]]], dtype=complex)
    s = measure.s_from_z(z, (50.0, 50.0))
    assert s.shape == (1, 2, 2)
    assert s[0] == pytest.approx(np.array([[0.0, 0.5], [0.5, 0.0]]), abs=1e-12)
    assert measure.rollett_k(s) == pytest.approx([2.125], rel=1e-12)


def test_shunt_resistor_between_unequal_references():
    # 100 ohm shunt, 50 ohm at port 1 and 100 ohm at port 2.
    # Port 1 sees 100 || 100 = 50 ohm, so S11 = 0.
    # Port 2 sees 100 || 50 = 33.3 ohm, so S22 = (33.3 - 100) / (33.3 + 100) = -0.5.
    # Half the incident power reaches the 100 ohm load, so |S21| = 1 / sqrt(2).
    z = np.full((1, 2, 2), 100.0, dtype=complex)
    s = measure.s_from_z(z, (50.0, 100.0))[0]
    root_half = 1.0 / math.sqrt(2.0)
    assert s == pytest.approx(np.array([[0.0, root_half], [root_half, -0.5]]), abs=1e-12)

    swapped = measure.s_from_z(z, (100.0, 50.0))[0]
    assert swapped == pytest.approx(np.array([[-0.5, root_half], [root_half, 0.0]]), abs=1e-12)


def test_non_reciprocal_against_textbook_formula():
    z0 = 50.0
    z11, z12, z21, z22 = 30 + 20j, 5 - 2j, 400 + 150j, 80 - 60j
    z = np.array([[[z11, z12], [z21, z22]]])
    s = measure.s_from_z(z, (z0, z0))[0]

    delta = (z11 + z0) * (z22 + z0) - z12 * z21
    expected = np.array([
        [((z11 - z0) * (z22 + z0) - z12 * z21) / delta, 2 * z12 * z0 / delta],
        [2 * z21 * z0 / delta, ((z11 + z0) * (z22 - z0) - z12 * z21) / delta],
    ])
    assert s == pytest.approx(expected, abs=1e-12)


def test_z_from_drives_recovers_network():
    z = np.array([[[30 + 20j, 5 - 2j], [400 + 150j, 80 - 60j]],
                  [[10 - 5j, 1 + 1j], [200 + 0j, 70 + 10j]]])
    current_a = 1e-3
    current_b = np.array([2e-3, 1e-3j])
    result = measure.z_from_drives(z[:, 0, 0] * current_a, z[:, 1, 0] * current_a,
                                   z[:, 0, 1] * current_b, z[:, 1, 1] * current_b,
                                   current_a, current_b)
    assert result.shape == (2, 2, 2)
    assert result == pytest.approx(z, rel=1e-12)


def test_z_from_drives_zero_current_fails():
    ones = np.ones(3, dtype=complex)
    with pytest.raises(ValueError, match="zero"):
        measure.z_from_drives(ones, ones, ones, ones, 1e-3, 0.0)
    with pytest.raises(ValueError):
        measure.z_from_drives(ones, ones, ones, ones, np.array([1e-3, 1e-3]), 1e-3)


def test_singular_network_fails():
    z = np.array([[[-50.0, 0.0], [0.0, -50.0]]], dtype=complex)
    with pytest.raises(ValueError, match="singular"):
        measure.s_from_z(z, (50.0, 50.0))


# =============================================================================
# Stability
# =============================================================================
def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_k_of_symmetric_attenuator():
    s = two_port(0, 0.5, 0.5, 0)
    assert measure.rollett_k(s) == pytest.approx([2.125], rel=1e-12)
    assert measure.delta_magnitude(s) == pytest.approx([0.25], rel=1e-12)


def test_k_of_potentially_unstable_amplifier():
    s = two_port(0.9, 0.2, 3.0, 0.9)
    k = measure.rollett_k(s)
    assert k == pytest.approx([(1 - 0.81 - 0.81 + 0.21 ** 2) / 1.2], rel=1e-12)
    assert k[0] < 1
    assert measure.delta_magnitude(s) == pytest.approx([0.21], rel=1e-12)


def test_k_sign_of_delta():
    # Delta = -0.25 - 0.2 = -0.45, against -0.05 were the sign wrong
    s = two_port(0.5j, 0.1, 2.0, 0.5j)
    assert measure.delta_magnitude(s) == pytest.approx([0.45], rel=1e-12)
    assert measure.rollett_k(s) == pytest.approx([1.75625], rel=1e-12)


def test_mu_of_symmetric_attenuator():
    # |S22 - Delta conj(S11)| = 0 and |S12 S21| = 0.25, so mu = 1 / 0.25
    assert measure.mu_factor(two_port(0, 0.5, 0.5, 0)) == pytest.approx([4.0], rel=1e-12)


def test_mu_of_potentially_unstable_amplifier():
    # Delta = 0.81 - 0.6 = 0.21, |0.9 - 0.21 * 0.9| + 0.6 = 1.311
    mu = measure.mu_factor(two_port(0.9, 0.2, 3.0, 0.9))
    assert mu == pytest.approx([0.19 / 1.311], rel=1e-12)
    assert mu[0] < 1


def test_mu_uses_the_conjugate_of_s11():
    # Delta = -0.25 - 0.2 = -0.45, |0.5j - 0.45 * 0.5j| + 0.2 = 0.475, against 0.425 without it
    assert measure.mu_factor(two_port(0.5j, 0.1, 2.0, 0.5j)) == pytest.approx([0.75 / 0.475], rel=1e-12)


def test_mu_with_no_denominator_fails():
    with pytest.raises(ValueError, match="undefined"):
        measure.mu_factor(two_port(0.5, 0.0, 0.0, 0.0))


def test_k_of_unilateral_network():
    s = np.concatenate((two_port(0.3, 0.0, 4.0, 0.2), two_port(0, 0.5, 0.5, 0)))
    k = measure.rollett_k(s)
    assert k[0] == INF
    assert k[1] == pytest.approx(2.125, rel=1e-12)


# =============================================================================
# Tone amplitude
# =============================================================================
TONE = 1.4e9
PERIOD = 1.0 / TONE


def uneven_waveform(steps_per_cycle, cycles=20, seed=7):
    # Steps jitter from 0.3 to 1.7 times the mean, as an ngspice transient does
    generator = np.random.default_rng(seed)
    mean_step = PERIOD / steps_per_cycle
    count = int(cycles * steps_per_cycle * 1.2)
    steps = mean_step * generator.uniform(0.3, 1.7, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= cycles * PERIOD]
    time = np.append(time, cycles * PERIOD)
    ramp = 0.2 / (cycles * PERIOD)
    voltage = 0.9 + ramp * time + 0.125 * np.cos(2 * np.pi * TONE * time + 0.7)
    return time, voltage


def test_tone_on_uneven_grid():
    time, voltage = uneven_waveform(64)
    amplitude = measure.tone_amplitude(time, voltage, TONE, 5 * PERIOD, 15 * PERIOD)
    assert amplitude == pytest.approx(0.125, rel=2e-3)


def test_tone_window_off_whole_cycles():
    time, voltage = uneven_waveform(64)
    amplitude = measure.tone_amplitude(time, voltage, TONE, 3.3 * PERIOD, 11.9 * PERIOD)
    assert amplitude == pytest.approx(0.125, rel=2e-3)


def test_tone_of_other_frequency_is_small():
    time, voltage = uneven_waveform(64)
    amplitude = measure.tone_amplitude(time, voltage, 2 * TONE, 5 * PERIOD, 15 * PERIOD)
    assert amplitude < 0.005


@pytest.mark.parametrize("steps_per_cycle, start, stop, reason", [
    (64, 5 * PERIOD, 6.5 * PERIOD, "cycles"),
    (6, 5 * PERIOD, 15 * PERIOD, "per cycle"),
    (64, 15 * PERIOD, 5 * PERIOD, "increasing"),
    (64, 15 * PERIOD, 25 * PERIOD, "outside"),
    (64, -1 * PERIOD, 5 * PERIOD, "outside"),
])
def test_tone_bad_window_fails(steps_per_cycle, start, stop, reason):
    time, voltage = uneven_waveform(steps_per_cycle)
    with pytest.raises(ValueError, match=reason):
        measure.tone_amplitude(time, voltage, TONE, start, stop)


def test_tone_unsorted_time_fails():
    time, voltage = uneven_waveform(64)
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(ValueError, match="increasing"):
        measure.tone_amplitude(time, voltage, TONE, 5 * PERIOD, 15 * PERIOD)


# =============================================================================
# wrdata files
# =============================================================================
# The fixtures were written once by ngspice 45 from tests/cases/wrdata_rc.cir
# and are committed, so these tests do not need ngspice.
MULTI = CASES / "wrdata_rc_multi.txt"
SINGLE = CASES / "wrdata_rc_single.txt"
NAMES = ["frequency", "v(out)", "vdb(out)"]


def rc_response(freq):
    return 1.0 / (1.0 + 2j * np.pi * freq * 1e3 * 1e-9)


@pytest.mark.parametrize("path", [MULTI, SINGLE])
def test_wrdata_fixture(path):
    freq, vout, vdb = measure.read_wrdata(path, NAMES)
    assert freq == pytest.approx([1e4, 10 ** 4.5, 1e5, 10 ** 5.5, 1e6], rel=1e-8)
    assert np.iscomplexobj(vout)
    assert not np.iscomplexobj(freq) and not np.iscomplexobj(vdb)
    assert vout == pytest.approx(rc_response(freq), abs=1e-8)
    assert vdb == pytest.approx(20 * np.log10(np.abs(rc_response(freq))), abs=1e-6)


def test_wrdata_layouts_agree():
    for single, multi in zip(measure.read_wrdata(SINGLE, NAMES), measure.read_wrdata(MULTI, NAMES)):
        assert np.array_equal(single, multi)


def test_wrdata_names_with_spaces(tmp_path):
    # ngspice heads a column with the expression as given, spaces and all
    path = tmp_path / "spaced.txt"
    path.write_text(" frequency       v(out) * 2      v(out) * 2      mag(v(out))    \n"
                    " 1.00000000e+03  1.99992105e+00 -1.25658745e-02  9.99980261e-01 \n")
    freq, double, magnitude = measure.read_wrdata(path, ["frequency", "v(out) * 2", "mag(v(out))"])
    assert double == pytest.approx([1.99992105 - 0.0125658745j])
    assert magnitude == pytest.approx([0.999980261])


def broken_copy(tmp_path, source, edit):
    lines = source.read_text().splitlines(keepends=True)
    path = tmp_path / "broken.txt"
    path.write_text("".join(edit(lines)))
    return path


def replace_field(lines, row, column, value):
    fields = lines[row].split()
    fields[column] = value
    lines[row] = "  ".join(fields) + "\n"
    return lines


@pytest.mark.parametrize("edit, reason", [
    (lambda lines: [],                                       "empty"),
    (lambda lines: lines[:1],                                "no rows"),
    (lambda lines: lines[1:],                                "does not name"),
    (lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0] + "\n"] + lines[4:], "fields"),
    (lambda lines: replace_field(lines, 2, 1, "9.96O67682e-01"), "not a number"),
    (lambda lines: replace_field(lines, 2, 2, "nan"),          "not a number"),
    (lambda lines: replace_field(lines, 2, 3, "-inf"),         "not a number"),
    (lambda lines: replace_field(lines, 2, 1, "1e999"),        "range"),
    (lambda lines: replace_field(lines, 2, 3, "3.2e4"),        "scale"),
])
def test_wrdata_broken_file_fails(tmp_path, edit, reason):
    path = broken_copy(tmp_path, MULTI, edit)
    with pytest.raises(ValueError, match=reason):
        measure.read_wrdata(path, NAMES)


@pytest.mark.parametrize("names", [
    ["frequency", "v(out)"],
    ["frequency", "vdb(out)", "v(out)"],
    ["time", "v(out)", "vdb(out)"],
    ["frequency", "v(out)", "vdb(out)", "v(in)"],
])
def test_wrdata_wrong_vectors_fail(names):
    with pytest.raises(ValueError, match="does not name"):
        measure.read_wrdata(MULTI, names)


@pytest.mark.parametrize("path, names", [
    (CASES / "no_such_wrdata.txt", NAMES),
    (MULTI, "frequency v(out) vdb(out)"),
    (MULTI, ["frequency"]),
    (MULTI, ["frequency", ""]),
])
def test_wrdata_bad_request_fails(path, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(path, names)


# =============================================================================
# Worst case
# =============================================================================
@pytest.mark.parametrize("values", [[1.5, -2.0, 0.25], [0.25, -2.0, 1.5]])
def test_worst_both_orders(values):
    assert measure.worst(values, "min") == -2.0
    assert measure.worst(values, "max") == 1.5
    assert measure.worst(values[::-1], "min") == -2.0
    assert measure.worst(values[::-1], "max") == 1.5


def test_worst_unknown_sense_fails():
    with pytest.raises(ValueError, match="sense"):
        measure.worst([1.0, 2.0], "mean")


# =============================================================================
# Garbled and missing input
# =============================================================================
GOOD_S = two_port(0, 0.5, 0.5, 0)
GOOD_Z = np.full((1, 2, 2), 100.0 + 0j)
V = np.ones(3, dtype=complex)
TIME, VOLTAGE = uneven_waveform(64)

BAD_CALLS = {
    "nf empty":              lambda: measure.noise_figure_db([], []),
    "nf nan":                lambda: measure.noise_figure_db([1e-18, NAN], [1e-18, 1e-18]),
    "nf inf":                lambda: measure.noise_figure_db([1e-18, INF], [1e-18, 1e-18]),
    "nf zero":               lambda: measure.noise_figure_db([1e-18, 1e-18], [1e-18, 0.0]),
    "nf negative":           lambda: measure.noise_figure_db([1e-18, -1e-18], [1e-18, 1e-19]),
    "nf lengths":            lambda: measure.noise_figure_db([2e-18, 2e-18], [1e-18]),
    "nf text":               lambda: measure.noise_figure_db(["2e-18"], ["1e-18"]),
    "nf none":               lambda: measure.noise_figure_db(None, [1e-18]),
    "share empty":           lambda: measure.source_share_error([], [], [], RESISTANCE),
    "share nan":             lambda: measure.source_share_error(SOURCE, TOTAL, [NAN, 1, 1], RESISTANCE),
    "share lengths":         lambda: measure.source_share_error(SOURCE, TOTAL[:2], INPUT_REFERRED, RESISTANCE),
    "share negative":        lambda: measure.source_share_error(-SOURCE, TOTAL, INPUT_REFERRED, RESISTANCE),
    "share zero ohm":        lambda: measure.source_share_error(SOURCE, TOTAL, INPUT_REFERRED, 0.0),
    "share nan kelvin":      lambda: measure.source_share_error(SOURCE, TOTAL, INPUT_REFERRED, RESISTANCE, NAN),
    "share text ohm":        lambda: measure.source_share_error(SOURCE, TOTAL, INPUT_REFERRED, "50"),
    "check bad tolerance":   lambda: measure.check_source_share(SOURCE, TOTAL, INPUT_REFERRED, RESISTANCE,
                                                                tolerance=-0.01),
    "band empty":            lambda: measure.band_power([], [], 1.3e9, 1.5e9),
    "band one point":        lambda: measure.band_power([1.4e9], [1e-18], 1.3e9, 1.5e9),
    "band nan":              lambda: measure.band_power(FREQ, np.full(9, NAN), 1.3e9, 1.5e9),
    "band lengths":          lambda: measure.band_power(FREQ, np.full(8, 1e-18), 1.3e9, 1.5e9),
    "band zero psd":         lambda: measure.band_power(FREQ, np.zeros(9), 1.3e9, 1.5e9),
    "band nan edge":         lambda: measure.band_power(FREQ, np.full(9, 1e-18), NAN, 1.5e9),
    "band text":             lambda: measure.band_power(FREQ.astype(str), np.full(9, 1e-18), 1.3e9, 1.5e9),
    "dbm empty":             lambda: measure.dbm([], 50.0),
    "dbm zero":              lambda: measure.dbm(0.0, 50.0),
    "dbm nan":               lambda: measure.dbm(NAN, 50.0),
    "dbm zero ohm":          lambda: measure.dbm(0.05, 0.0),
    "dbm text":              lambda: measure.dbm("0.05", 50.0),
    "s empty":               lambda: measure.s_from_z(np.empty((0, 2, 2)), (50.0, 50.0)),
    "s shape":               lambda: measure.s_from_z(np.ones((3, 3, 3)), (50.0, 50.0)),
    "s flat":                lambda: measure.s_from_z(np.ones(4), (50.0, 50.0)),
    "s nan":                 lambda: measure.s_from_z(GOOD_Z * NAN, (50.0, 50.0)),
    "s z0 negative":         lambda: measure.s_from_z(GOOD_Z, (50.0, -100.0)),
    "s z0 count":            lambda: measure.s_from_z(GOOD_Z, (50.0, 50.0, 50.0)),
    "s z0 complex":          lambda: measure.s_from_z(GOOD_Z, (50.0 + 1j, 50.0)),
    "drives empty":          lambda: measure.z_from_drives([], [], [], [], 1e-3, 1e-3),
    "drives lengths":        lambda: measure.z_from_drives(V, V[:2], V, V, 1e-3, 1e-3),
    "drives nan":            lambda: measure.z_from_drives(V * NAN, V, V, V, 1e-3, 1e-3),
    "drives nan current":    lambda: measure.z_from_drives(V, V, V, V, NAN, 1e-3),
    "k empty":               lambda: measure.rollett_k(np.empty((0, 2, 2))),
    "k nan":                 lambda: measure.rollett_k(GOOD_S * NAN),
    "k shape":               lambda: measure.rollett_k(np.ones((2, 2))),
    "delta inf":             lambda: measure.delta_magnitude(two_port(0, INF, 0.5, 0)),
    "delta shape":           lambda: measure.delta_magnitude(np.ones((1, 2, 3))),
    "tone empty":            lambda: measure.tone_amplitude([], [], TONE, 0.0, 1e-9),
    "tone nan":              lambda: measure.tone_amplitude(TIME, VOLTAGE * NAN, TONE, 5 * PERIOD, 15 * PERIOD),
    "tone lengths":          lambda: measure.tone_amplitude(TIME, VOLTAGE[:-1], TONE, 5 * PERIOD, 15 * PERIOD),
    "tone zero frequency":   lambda: measure.tone_amplitude(TIME, VOLTAGE, 0.0, 5 * PERIOD, 15 * PERIOD),
    "tone nan start":        lambda: measure.tone_amplitude(TIME, VOLTAGE, TONE, NAN, 15 * PERIOD),
    "worst empty":           lambda: measure.worst([], "min"),
    "worst nan":             lambda: measure.worst([1.0, NAN], "max"),
    "worst text":            lambda: measure.worst(["1.0", "2.0"], "max"),
}


@pytest.mark.parametrize("call", BAD_CALLS.values(), ids=BAD_CALLS.keys())
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# =============================================================================
# Settling after a Dicke edge
# =============================================================================
def settling_wave(step_end, level=0.0, extra_tone=0.0):
    time = np.arange(0, 60e-9, 10e-12)
    early = time < step_end
    voltage = (0.04 + extra_tone * early) * np.sin(2 * np.pi * 1.4e9 * time) + level * early
    return time, voltage


def test_settling_ends_with_the_disturbance():
    width = 2 / 1.4e9
    time, voltage = settling_wave(20e-9, level=0.01)
    settle = measure.settling_time(time, voltage, 1.4e9, 5e-9, 55e-9, 45e-9, 40e-6)
    assert 15e-9 <= settle <= 15e-9 + width


def test_settling_sees_a_tone_error_as_well():
    width = 2 / 1.4e9
    time, voltage = settling_wave(30e-9, extra_tone=0.004)
    settle = measure.settling_time(time, voltage, 1.4e9, 5e-9, 55e-9, 45e-9, 40e-6)
    assert 25e-9 <= settle <= 25e-9 + width


def test_settled_wave_gives_zero():
    time, voltage = settling_wave(0.0, level=0.01)
    assert measure.settling_time(time, voltage, 1.4e9, 5e-9, 55e-9, 45e-9, 40e-6) == 0.0


def test_settling_window_order_and_range_fail():
    time, voltage = settling_wave(0.0)
    with pytest.raises(ValueError, match="increasing order"):
        measure.settling_time(time, voltage, 1.4e9, 5e-9, 4e-9, 55e-9, 40e-6)
    with pytest.raises(ValueError, match="outside"):
        measure.settling_time(time, voltage, 1.4e9, 5e-9, 65e-9, 45e-9, 40e-6)
