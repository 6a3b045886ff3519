# =============================================================================
# test_model.py    Fits and composition behind the macro model
# =============================================================================
import math
import os
import re
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from ugaro import model, modelbench

FREQ = np.linspace(1.3e9, 1.5e9, 21)
OMEGA = 2 * math.pi * FREQ
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Resonance, tank and pad fits
# -----------------------------------------------------------------------------
def test_resonance_fit_known_answer():
    a, f0, q = model.fit_resonance(FREQ, np.abs(model.resonance(FREQ, 12.0, 1.65e9, 3.2)))
    assert a == pytest.approx(12.0, rel=1e-9)
    assert f0 == pytest.approx(1.65e9, rel=1e-9)
    assert q == pytest.approx(3.2, rel=1e-9)


def test_resonance_fit_scales_with_gain():
    magnitude = np.abs(model.resonance(FREQ, 5.0, 1.4e9, 1.5))
    a, f0, q = model.fit_resonance(FREQ, 2 * magnitude)
    assert a == pytest.approx(10.0, rel=1e-9)
    assert (f0, q) == pytest.approx((1.4e9, 1.5), rel=1e-9)


@pytest.mark.parametrize("magnitude", [np.full(21, np.nan), np.zeros(21), np.ones(3)])
def test_resonance_fit_refuses_bad_input(magnitude):
    with pytest.raises(ValueError):
        model.fit_resonance(FREQ[:len(magnitude)], magnitude)


def test_resonance_fit_refuses_a_dip():
    # a notch has 1/|H|^2 falling on both sides, which no resonance gives
    dip = 1.0 / np.abs(model.resonance(FREQ, 1.0, 1.4e9, 10.0))
    with pytest.raises(ValueError):
        model.fit_resonance(FREQ, dip)


def test_tank_fit_known_answer():
    g, c, l = model.fit_tank(FREQ, model.tank(FREQ, 0.02, 1.1e-12, 12e-9))
    assert (g, c, l) == pytest.approx((0.02, 1.1e-12, 12e-9), rel=1e-9)


def test_tank_fit_refuses_negative_conductance():
    with pytest.raises(ValueError):
        model.fit_tank(FREQ, model.tank(FREQ, -0.02, 1.1e-12, 12e-9))


def test_pad_fit_known_answer():
    z = model.pad(FREQ, 25.0, 0.017, 9.3e-12, 1.8e-9)
    r, g, c, l = model.fit_pad(FREQ, z, steps=4000)
    assert np.max(np.abs(model.pad(FREQ, r, g, c, l) / z - 1)) < 1e-3
    assert r == pytest.approx(25.0, rel=0.02)


def test_pad_fit_refinement_lowers_the_largest_error():
    z = model.pad(FREQ, 25.0, 0.017, 9.3e-12, 1.8e-9)
    start = (float(np.max(np.abs(model.pad(FREQ, 27.5, 0.017, 9.3e-12, 1.8e-9) / z - 1))), 27.5, 0.017, 9.3e-12, 1.8e-9)
    error, r, *_ = model.refine_pad(FREQ, z, start)
    assert start[0] > 0.05
    assert error < 0.01
    assert r == pytest.approx(25.0, rel=0.03)
    assert model.refine_pad(FREQ, z, (0.0, 25.0, 0.017, 9.3e-12, 1.8e-9))[0] == 0.0


def test_pad_fit_refuses_negative_resistance():
    with pytest.raises(ValueError):
        model.fit_pad(FREQ, -model.pad(FREQ, 25.0, 0.017, 9.3e-12, 1.8e-9))


def test_pad_fit_refuses_a_shape_it_cannot_follow():
    wobble = 50.0 * (1 + 0.3 * np.sin(np.linspace(0, 3 * math.pi, len(FREQ)))) - 30.0j
    with pytest.raises(ValueError):
        model.fit_pad(FREQ, wobble)


# -----------------------------------------------------------------------------
# Excess phase and complex error
# -----------------------------------------------------------------------------
def test_excess_phase_known_answer():
    # an inverting transfer with one all-pass section at 3 GHz
    residual = -1.0 * model.allpass(FREQ, [3.0e9])
    sign, corners, error = model.fit_excess_phase(FREQ, residual)
    assert sign == -1.0
    assert min(corners) == pytest.approx(3.0e9, rel=0.05)
    assert max(corners) == model.NO_SECTION_HZ
    assert error < 0.01


def test_excess_phase_leaves_an_in_phase_transfer_alone():
    sign, corners, error = model.fit_excess_phase(FREQ, np.full(21, 2.0 + 0j))
    assert sign == 1.0
    assert corners == [model.NO_SECTION_HZ] * 2
    assert error == pytest.approx(0.0, abs=1e-12)


def test_excess_phase_two_sections():
    residual = model.allpass(FREQ, [0.9e9, 5.0e9])
    sign, corners, error = model.fit_excess_phase(FREQ, residual)
    response = sign * model.allpass(FREQ, corners)
    assert np.max(np.abs(response - residual)) < 0.03


def test_excess_phase_refuses_a_leading_slope():
    # phase rising with frequency is a negative delay, which no all-pass gives
    residual = np.exp(1j * np.linspace(-1.0, 1.0, 21))
    with pytest.raises(ValueError):
        model.fit_excess_phase(FREQ, residual)


# -----------------------------------------------------------------------------
# Joint fit of magnitude and phase
# -----------------------------------------------------------------------------
def read_transfer(name):
    rows = np.loadtxt(CASES / name, comments="#")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def test_transfer_fit_known_answer():
    transfer = -model.resonance(FREQ, 3.0, 1.45e9, 2.5) * model.allpass(FREQ, [2.0e9])
    a, f0, q, sign, corners, magnitude_error, phase_error = model.fit_transfer(FREQ, transfer)
    fitted = sign * model.allpass(FREQ, corners) * model.resonance(FREQ, a, f0, q)
    assert sign == -1.0
    assert model.complex_error(fitted, transfer) < 0.005
    assert magnitude_error < 1e-6
    assert phase_error < 0.005


def test_transfer_fit_follows_a_phase_that_the_magnitude_fit_misses():
    # the centred tank's input transfer: |H| alone picks q 1.2, whose phase
    # leaves 0.11 that no all-pass section follows
    freq, transfer = read_transfer("input_transfer_tt.txt")
    a, f0, q = model.fit_resonance(freq, np.abs(transfer))
    with pytest.raises(ValueError):
        model.fit_excess_phase(freq, transfer / model.resonance(freq, a, f0, q), tolerance=0.1)
    a, f0, q, sign, corners, magnitude_error, phase_error = model.fit_transfer(freq, transfer, phase_tolerance=0.1)
    fitted = sign * model.allpass(freq, corners) * model.resonance(freq, a, f0, q)
    assert model.complex_error(fitted, transfer) < 0.02
    assert phase_error < 0.02
    assert magnitude_error < 0.02
    assert a <= 2 * np.max(np.abs(transfer))


def test_transfer_fit_same_in_either_order():
    freq, transfer = read_transfer("input_transfer_tt.txt")
    forward = model.fit_transfer(freq, transfer, phase_tolerance=0.1)
    backward = model.fit_transfer(freq[::-1], transfer[::-1], phase_tolerance=0.1)
    assert forward[:4] == pytest.approx(backward[:4], rel=1e-6)


def test_transfer_fit_refuses_a_dip():
    dip = 1.0 / model.resonance(FREQ, 1.0, 1.4e9, 10.0)
    with pytest.raises(ValueError):
        model.fit_transfer(FREQ, dip)


def test_transfer_fit_refuses_a_leading_phase():
    with pytest.raises(ValueError):
        model.fit_transfer(FREQ, np.exp(1j * np.linspace(-1.0, 1.0, 21)))


def test_transfer_fit_refuses_a_peak_far_outside_the_band():
    # a response that only a resonance peaking far above the points follows
    steep = model.resonance(FREQ, 40.0, 2.2e9, 6.0)
    with pytest.raises(ValueError):
        model.fit_transfer(FREQ, steep)
    a, f0, q = model.fit_transfer(FREQ, steep, peak=10.0)[:3]
    assert (a, f0, q) == pytest.approx((40.0, 2.2e9, 6.0), rel=1e-6)


@pytest.mark.parametrize("transfer", [np.full(21, np.nan + 0j), np.zeros(21, dtype=complex),
                                      np.ones(3, dtype=complex)])
def test_transfer_fit_refuses_bad_input(transfer):
    with pytest.raises(ValueError):
        model.fit_transfer(FREQ[:len(transfer)], transfer)


def test_allpass_keeps_the_magnitude():
    assert np.allclose(np.abs(model.allpass(FREQ, [1e9, 2e9])), 1.0)


def test_complex_error_sees_sign_and_quadrature():
    macro = model.resonance(FREQ, 10.0, 1.4e9, 2.0)
    assert model.complex_error(macro, macro) == pytest.approx(0.0, abs=1e-12)
    assert model.complex_error(-macro, macro) == pytest.approx(2.0)
    assert model.complex_error(1j * macro, macro) == pytest.approx(math.sqrt(2.0))
    assert model.complex_error(1.05 * macro, macro) == pytest.approx(0.05)


def test_complex_error_refuses_a_zero():
    with pytest.raises(ValueError):
        model.complex_error(np.ones(21), np.zeros(21))


def test_cubic_known_answer():
    codes = np.arange(16)
    values = 0.01 - 0.014 * (codes - 8) + 2e-4 * (codes - 8) ** 2 - 1e-5 * (codes - 8) ** 3
    assert model.fit_cubic(codes, values) == pytest.approx((0.01, -0.014, 2e-4, -1e-5), abs=1e-12)


# -----------------------------------------------------------------------------
# Noise parameters
# -----------------------------------------------------------------------------
SOURCES = np.array([0.002, 100.0, 1j * OMEGA[10] * 10e-9, 1 / (1j * OMEGA[10] * 1.2e-12)])


def referred_noise(s_e, s_i, rho):
    return np.array([[model.amplifier_noise(s_e, s_i, rho, np.array([z]))[0]] for z in SOURCES])


def test_noise_parameters_known_answer():
    s_e, s_i, rho = 4e-19, 2.5e-23, (1.5 - 2.0j) * 1e-21
    found = model.noise_parameters(SOURCES, referred_noise(s_e, s_i, rho))
    assert found[0][0] == pytest.approx(s_e, rel=1e-9)
    assert found[1][0] == pytest.approx(s_i, rel=1e-9)
    assert found[2][0] == pytest.approx(rho, rel=1e-9)


def test_noise_parameters_see_the_sign_of_the_correlation():
    s_e, s_i, rho = 4e-19, 2.5e-23, (1.5 - 2.0j) * 1e-21
    found = model.noise_parameters(SOURCES, referred_noise(s_e, s_i, -rho))
    assert found[2][0] == pytest.approx(-rho, rel=1e-9)
    assert abs(found[2][0] - rho) > abs(rho)


def test_noise_parameters_refuse_one_source_four_times():
    with pytest.raises(ValueError):
        model.noise_parameters(np.full(4, 50.0 + 0j), np.full((4, 1), 1e-18))


def test_noise_parameters_refuse_three_runs():
    with pytest.raises(ValueError):
        model.noise_parameters(SOURCES[:3], np.full((3, 1), 1e-18))


def test_noise_parameters_refuse_impossible_correlation():
    # |rho|^2 above S_e S_i: more than fully correlated
    with pytest.raises(ValueError):
        model.noise_parameters(SOURCES, referred_noise(4e-19, 2.5e-23, 5e-21))


# -----------------------------------------------------------------------------
# Two-port composition
# -----------------------------------------------------------------------------
def test_load_input_matches_a_resistor_network():
    # pad to ground through r2, pad to the secondary through r1, 50 ohm source
    rs, r1, r2, z_load = 50.0, 30.0, 200.0, 80.0 - 40.0j
    ones = np.ones(3)
    p = t = r2 / (r2 + rs) * ones
    z_th = (r1 + r2 * rs / (r2 + rs)) * ones
    r = r2 * rs / (r2 + rs) * ones
    v_sec, v_pad = model.load_input(t, z_th, p, r, z_load * ones)

    shunt = 1 / (1 / r2 + 1 / (r1 + z_load))
    expected_pad = shunt / (rs + shunt)
    assert v_pad == pytest.approx(expected_pad * ones, rel=1e-12)
    assert v_sec == pytest.approx(expected_pad * z_load / (r1 + z_load) * ones, rel=1e-12)
    assert model.pad_impedance(v_pad, rs) == pytest.approx(shunt * ones, rel=1e-12)


def test_load_input_refuses_mismatched_lengths():
    with pytest.raises(ValueError):
        model.load_input(np.ones(3), np.ones(3), np.ones(3), np.ones(2), np.ones(3))


def test_open_circuit_gain_known_answer():
    h_oc, z_out = 30.0 * np.exp(0.3j) * np.ones(5), (80.0 - 3.0j) * np.ones(5)
    y_load = 1j * OMEGA[:5] * 0.15e-12
    measured_h = h_oc / (1 + z_out * y_load)
    measured_z = 1 / (1 / z_out + y_load)
    found_h, found_z = model.open_circuit_gain(measured_h, measured_z, y_load)
    assert found_h == pytest.approx(h_oc, rel=1e-12)
    assert found_z == pytest.approx(z_out, rel=1e-12)


# -----------------------------------------------------------------------------
# Mismatch from the kit and the drawn devices
# -----------------------------------------------------------------------------


def test_mim_sigma_from_the_kit():
    # 0.47 percent um over the 6.35 um side with its bias, of 2.0 fF/um2 x 6.35^2 um2
    assert model.mim_sigma_f(PDK_ROOT, 6.2, 6.2) == pytest.approx(0.0047 / 6.35 * 2e-15 * 6.35**2, rel=1e-6)


def test_resistor_leg_from_the_kit():
    # body 325 ohm/sq over 2.487 x 5.729 um, head 345.83 ohm um over 5.885 um
    ohms, sigma = model.res_leg(PDK_ROOT, "sky130_fd_pr__res_high_po_5p73", 2.24)
    body = 325.0 * 2.487 / 5.729
    head = 345.8312 / 5.8848
    assert ohms == pytest.approx(body + head, rel=1e-4)
    assert ohms == pytest.approx(200.0, abs=0.5)
    assert sigma == pytest.approx(math.hypot(0.0206 / math.sqrt(5.729 * 2.487) * body,
                                             0.063 / math.sqrt(5.8848) * head), rel=1e-4)


def test_resistor_leg_refuses_another_cell():
    with pytest.raises(ValueError):
        model.res_leg(PDK_ROOT, "sky130_fd_pr__res_xhigh_po_0p35", 2.24)


def test_switch_spread_from_the_threshold():
    # 3.356 mV um over the root of 880 x 0.15 um2, on 1.3 V of overdrive
    relative = model.switch_mismatch(PDK_ROOT, 880, 0.15, 1.3)
    assert relative == pytest.approx(3.356e-3 / math.sqrt(132.0) / 1.3, rel=1e-6)
    with pytest.raises(ValueError):
        model.switch_mismatch(PDK_ROOT, 880, 0.15, 0.0)


def test_kit_coefficients_missing_kit_fails(tmp_path):
    with pytest.raises(ValueError):
        model.mim_sigma_f(tmp_path / "nokit", 6.2, 6.2)


def test_kit_number_missing_parameter_fails():
    with pytest.raises(ValueError):
        model.kit_number("+ rsheet = 56.46\n", "rcon", "text")


def test_trim_devices_from_a_netlist():
    devices = model.trim_devices((CASES / "model_cells.spice").read_text())
    assert [len(units) for units in devices["bits"]] == [1, 2, 4, 8]
    assert devices["base"] == (4.0, 4.0)
    assert devices["legs"] == [("sky130_fd_pr__res_high_po_5p73", 3.19)] * 4
    assert devices["resistors"] == [[("sky130_fd_pr__res_high_po_1p41", 1.7)] * 2**bit for bit in range(4)]
    assert devices["cant"] == (18.5, 18.5)
    # the switches as total width: one finger of 5 um, and 4 copies of 5 um
    assert devices["switches"] == {"ant": (5.0, 0.15), "ref": (20.0, 0.15)}


def test_trim_devices_need_both_switches():
    text = (CASES / "model_cells.spice").read_text().replace("X3 p2 gref", "X3 p9 gref")
    with pytest.raises(ValueError):
        model.trim_devices(text)


def test_trim_devices_missing_unit_fails():
    text = (CASES / "model_cells.spice").read_text().replace("X23 t3 p2", "X23 vss vss")
    with pytest.raises(ValueError):
        model.trim_devices(text)


def test_trim_devices_missing_unit_resistor_fails():
    text = (CASES / "model_cells.spice").read_text().replace("X54 t3 d3", "X54 t3 d2")
    with pytest.raises(ValueError):
        model.trim_devices(text)


def test_unit_resistor_spread_as_capacitance():
    # a unit of 2.0 fF/um2 x 8.45^2 um2 at theta = 1: a resistor error e moves
    # it as -C e / 2 of parallel capacitance, beside the MIM's own spread
    devices = model.trim_devices((CASES / "model_cells.spice").read_text())
    sigmas = model.mismatch_sigmas(PDK_ROOT, devices)
    ohms, sigma = model.res_leg(PDK_ROOT, "sky130_fd_pr__res_high_po_1p41", 1.7)
    assert model.mim_nominal_f(PDK_ROOT, 8.3, 8.3) == pytest.approx(2e-15 * 8.45**2, rel=1e-6)
    resistor = 1e15 * 2e-15 * 8.45**2 / 2 * sigma / ohms
    mim = 1e15 * model.mim_sigma_f(PDK_ROOT, 8.3, 8.3)
    assert sigmas["dc0"] == pytest.approx(math.hypot(mim, resistor), rel=1e-9)
    assert resistor > 5 * mim


def test_parallel_legs_average():
    devices = model.trim_devices((CASES / "model_cells.spice").read_text())
    sigmas = model.mismatch_sigmas(PDK_ROOT, devices)
    ohms, sigma = model.res_leg(PDK_ROOT, "sky130_fd_pr__res_high_po_5p73", 3.19)
    assert sigmas["drref"] == pytest.approx(sigma / ohms / 2, rel=1e-9)
    assert sigmas["rref_ohms"] == pytest.approx(ohms / 4, rel=1e-9)
    assert sigmas["dc3"] == pytest.approx(math.sqrt(8) * sigmas["dc0"], rel=1e-9)


def test_draws_are_seeded_and_scaled():
    sigmas = {"dc0": 0.4, "dc1": 0.5, "dc2": 0.7, "dc3": 1.0, "dcbase": 0.25, "dcant": 1.0, "drref": 0.004,
              "dron_ant": 3e-4, "dron_ref": 5e-4}
    first = model.draw(sigmas, 4000, 7)
    assert first[:3] == model.draw(sigmas, 3, 7)
    assert first[0] != model.draw(sigmas, 1, 8)[0]
    for name, sigma in sigmas.items():
        assert np.std([die[name] for die in first]) == pytest.approx(sigma, rel=0.05)


def test_draw_refuses_no_dice():
    with pytest.raises(ValueError):
        model.draw({}, 0, 7)


# -----------------------------------------------------------------------------
# Bench output parsing
# -----------------------------------------------------------------------------
def test_printed_needs_exactly_one_value():
    assert modelbench.printed("op_idd_tester = 1.25e-02\n", "op_idd_tester") == pytest.approx(0.0125)
    with pytest.raises(RuntimeError):
        modelbench.printed("nothing here\n", "op_idd_tester")
    with pytest.raises(RuntimeError):
        modelbench.printed("x = 1\nx = 2\n", "x")


def test_noise_totals_count_and_sign():
    assert modelbench.read_totals("onoise_total = 1e-9\nonoise_total = 2e-9\n", 2) == [1e-9, 2e-9]
    with pytest.raises(RuntimeError):
        modelbench.read_totals("onoise_total = 1e-9\n", 2)
    with pytest.raises(RuntimeError):
        modelbench.read_totals("onoise_total = 0.0\n", 1)


def test_source_impedances_are_distinct():
    impedances = [modelbench.source_impedance(FREQ[10], r, l, c) for _, r, l, c in modelbench.SOURCES]
    assert abs(impedances[0]) < 0.01
    assert impedances[1] == pytest.approx(100.0, rel=1e-3)
    assert impedances[2].imag > 50 and impedances[3].imag < -50


def test_compose_known_answer():
    # a matched, noiseless input block into an open amplifier of gain 10
    ones = np.ones(len(FREQ))
    block = {"freq": FREQ, "t": 0.5 * ones, "z_th": 25.0 * ones, "p": 0.5 * ones, "r": 25.0 * ones,
             "s_net": 1e-40 * ones}
    s_source = 4 * model.BOLTZMANN * model.T0 * 50.0 * 0.25
    amp = {"z_in": 1e12 * ones, "h_v": 10.0 * ones, "s_e": s_source * ones, "s_i": 1e-40 * ones,
           "rho": 0j * ones}
    figures = modelbench.compose(block, amp, model.T0)
    assert figures["gain_db"] == pytest.approx(20.0 * ones, abs=1e-9)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2) * ones, abs=1e-6)
    assert figures["excess"] == pytest.approx(1.0, rel=1e-6)
    assert figures["own"] == pytest.approx(figures["source"], rel=1e-6)


# -----------------------------------------------------------------------------
# Hot state
# -----------------------------------------------------------------------------
def test_hot_step_known_answer():
    # half the source share again as a step is 145 K
    assert model.hot_step_k(3.0e-12, 2.0e-12, 2.0e-12) == pytest.approx(145.0, rel=1e-12)


@pytest.mark.parametrize("powers", [(2.0e-12, 3.0e-12, 2.0e-12), (2.0e-12, 2.0e-12, 2.0e-12)])
def test_hot_step_refuses_a_step_down(powers):
    with pytest.raises(ValueError):
        model.hot_step_k(*powers)


@pytest.mark.parametrize("powers", [(math.nan, 1e-12, 1e-12), (3e-12, 1e-12, 0.0), (3e-12, -1e-12, 1e-12),
                                    (3e-12, 1e-12, math.inf), ("3e-12", 1e-12, 1e-12), (True, 1e-12, 1e-12)])
def test_hot_step_refuses_a_garbled_power(powers):
    with pytest.raises(ValueError):
        model.hot_step_k(*powers)


def hot_blocks(kelvin_step):
    """Input block runs whose hot state adds ``kelvin_step`` at the antenna input.

    The reference state has a Thevenin impedance of its own, so its step
    reaches the output through another loaded transfer than the source does.
    """
    ones = np.ones(len(FREQ))
    z_in = (120.0 - 35.0j) * ones
    amp = {"z_in": z_in, "h_v": 10.0 * np.exp(-0.4j) * ones, "s_e": 3e-19 * ones, "s_i": 2e-23 * ones,
           "rho": (1e-21 + 2e-21j) * ones}
    antenna = {"freq": FREQ, "t": 0.6 * ones, "z_th": (30.0 + 12.0j) * ones, "p": 0.5 * ones,
               "r": 20.0 * ones, "s_net": 2e-19 * ones}
    reference = {"freq": FREQ, "t": 0.05j * ones, "z_th": (75.0 - 20.0j) * ones, "p": 0.1 * ones,
                 "r": 8.0 * ones, "s_net": 9e-19 * ones}
    # the same output power as the antenna's source share at kelvin_step
    ratio = np.abs((z_in + reference["z_th"]) / (z_in + antenna["z_th"])) ** 2
    step = 4 * model.BOLTZMANN * kelvin_step * modelbench.SOURCE_OHMS * np.abs(antenna["t"]) ** 2 * ratio
    hot = dict(reference, s_net=reference["s_net"] + step)
    return hot, reference, antenna, amp


def test_hot_step_referred_through_the_loaded_transfers():
    hot, reference, antenna, amp = hot_blocks(200.0)
    for kelvin in (273.15, 300.15, 358.15):
        assert modelbench.hot_step(hot, reference, antenna, amp, kelvin) == pytest.approx(200.0, rel=1e-9)


def test_hot_step_follows_the_injected_step():
    hot, reference, antenna, amp = hot_blocks(150.0)
    doubled, *_ = hot_blocks(300.0)
    once = modelbench.hot_step(hot, reference, antenna, amp, 300.15)
    twice = modelbench.hot_step(doubled, reference, antenna, amp, 300.15)
    assert once == pytest.approx(150.0, rel=1e-9)
    assert twice == pytest.approx(2 * once, rel=1e-9)


def test_hot_step_refuses_swapped_states():
    hot, reference, antenna, amp = hot_blocks(200.0)
    with pytest.raises(ValueError):
        modelbench.hot_step(reference, hot, antenna, amp, 300.15)


def test_hot_step_refuses_a_garbled_block():
    hot, reference, antenna, amp = hot_blocks(200.0)
    broken = dict(hot, s_net=np.where(np.arange(len(FREQ)) == 4, np.nan, hot["s_net"]))
    with pytest.raises(ValueError):
        modelbench.hot_step(broken, reference, antenna, amp, 300.15)
    short = dict(hot, s_net=hot["s_net"][:-1])
    with pytest.raises(ValueError):
        modelbench.hot_step(short, reference, antenna, amp, 300.15)


# -----------------------------------------------------------------------------
# Standby
# -----------------------------------------------------------------------------
TIME = np.linspace(0.0, 2e-6, 2001)


def test_idle_current_known_answer():
    # a start-up current that is over by the settling time, then a ramp
    supply = np.where(TIME < 0.3e-6, 5e-3, 20e-9 + 4e-3 * (TIME - 1e-6))
    assert model.idle_current(TIME, supply, 1e-6) == pytest.approx(20e-9 + 4e-3 * 0.5e-6, rel=1e-9)


def test_idle_current_averages_a_clock():
    # 10 MHz gate charge and discharge of 1 mA peaks over whole periods
    spikes = 1e-3 * np.sin(2 * math.pi * 10e6 * TIME) ** 9
    assert model.idle_current(TIME, 30e-9 + spikes, 1e-6) == pytest.approx(30e-9, rel=1e-3)


@pytest.mark.parametrize("settle", [2e-6, 3e-6])
def test_idle_current_refuses_a_short_run(settle):
    with pytest.raises(ValueError):
        model.idle_current(TIME, np.full(len(TIME), 1e-8), settle)


def test_idle_current_refuses_a_garbled_trace():
    with pytest.raises(ValueError):
        model.idle_current(TIME, np.where(TIME > 1.5e-6, np.nan, 1e-8), 1e-6)
    with pytest.raises(ValueError):
        model.idle_current(TIME[::-1], np.full(len(TIME), 1e-8), 1e-6)
    with pytest.raises(ValueError):
        model.idle_current(TIME, np.full(len(TIME) - 1, 1e-8), 1e-6)
    with pytest.raises(ValueError):
        model.idle_current(TIME, np.full(len(TIME), -1e-8), 1e-6)


def write_columns(path, header, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_standby_current_adds_both_blocks(tmp_path):
    write_columns(tmp_path / "corner_standby.txt", "time input amp",
                  [TIME, np.full(len(TIME), 18e-9), np.full(len(TIME), 1e-9)])
    assert modelbench.read_standby(tmp_path, "corner") == pytest.approx(19e-9, rel=1e-9)


def test_standby_current_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        modelbench.read_standby(tmp_path, "corner")
    write_columns(tmp_path / "corner_standby.txt", "time input", [TIME, np.full(len(TIME), 18e-9)])
    with pytest.raises(ValueError):
        modelbench.read_standby(tmp_path, "corner")
    text = (tmp_path / "corner_standby.txt").read_text()
    (tmp_path / "corner_standby.txt").write_text("time input amp\n" + text.split("\n", 2)[2].replace(" ", " nan ", 1))
    with pytest.raises(ValueError):
        modelbench.read_standby(tmp_path, "corner")


def test_model_standby_must_pass_no_signal(tmp_path):
    write_columns(tmp_path / "model_standby.txt", "time supply", [TIME, np.full(len(TIME), 50e-9)])
    write_columns(tmp_path / "model_standby_ac.txt", "frequency gain gain",
                  [FREQ, np.zeros(len(FREQ)), np.zeros(len(FREQ))])
    assert modelbench.read_model_standby(tmp_path) == pytest.approx(50e-9, rel=1e-9)
    write_columns(tmp_path / "model_standby_ac.txt", "frequency gain gain",
                  [FREQ, np.full(len(FREQ), 1e-3), np.zeros(len(FREQ))])
    with pytest.raises(RuntimeError):
        modelbench.read_model_standby(tmp_path)


# -----------------------------------------------------------------------------
# Bench instances against the blocks' ports
# -----------------------------------------------------------------------------
def subckt_ports(name):
    text = (Path(modelbench.ROOT) / "spice/ugaro.spice").read_text()
    return model.subckt(text, name).splitlines()[0].split()[2:]


def instance_nodes(deck, name):
    lines = [line.split() for line in deck.splitlines() if line.split() and line.split()[-1] == name]
    assert lines, f"no instance of {name}"
    return [fields[1:-1] for fields in lines]


def test_bench_instances_match_the_ports():
    args = Namespace(corner="tt", header="header.spice", netlist="cells.spice", vdd=1.8, temp=27.0)
    phases = {"corner": (1.8, 27.0)}
    amps = {"corner": {"g_cm": 1e-3, "c_cm": 1e-12}}
    decks = {"ugaro_amp": [modelbench.amp_deck(args, "run", phases), modelbench.standby_deck(args, "run", phases)],
             "ugaro_input": [modelbench.input_deck(args, "run", phases, amps, 60.0, {"xa.xinj.nb": "0.6"}, state)
                             for state in modelbench.STATES] + [
                             modelbench.start_deck(args, "run", phases, amps),
                             modelbench.standby_deck(args, "run", phases)]}
    for name, texts in decks.items():
        for text in texts:
            for nodes in instance_nodes(text, name):
                assert len(nodes) == len(subckt_ports(name)), (name, nodes)

    # the model's module against the macro, pin for pin
    module = re.search(r"module ugaro\(([^)]*)\)", (Path(modelbench.ROOT) / "model/ugaro.va").read_text())
    pins = [pin.strip() for pin in module.group(1).split(",")]
    assert pins == subckt_ports("ugaro")
    for nodes in instance_nodes(modelbench.YIELD_DECK, "die"):
        assert len(nodes) == len(pins)


def test_supply_current_takes_the_reference_off_both_blocks():
    assert modelbench.supply_current(10.3e-3, 0.55e-3) == pytest.approx(10.65e-3)
    assert modelbench.supply_current(0.55e-3, 10.3e-3) == pytest.approx(10.65e-3)
    for amp, block in ((50e-6, 1e-3), (1e-3, float("nan")), (1e-3, -1e-3)):
        with pytest.raises(RuntimeError):
            modelbench.supply_current(amp, block)


# -----------------------------------------------------------------------------
# Ext state
# -----------------------------------------------------------------------------
def ext_block(coupling):
    """An ext-state run whose pad2 transfer gives ``coupling`` through its own
    loaded transfer, beside the antenna state of hot_blocks."""
    _, reference, antenna, amp = hot_blocks(200.0)
    ratio = np.abs((amp["z_in"] + reference["z_th"]) / (amp["z_in"] + antenna["z_th"]))
    ext = dict(reference, t2=math.sqrt(coupling) * antenna["t"] * ratio)
    return ext, antenna, amp


def test_ext_coupling_through_the_loaded_transfers():
    ext, antenna, amp = ext_block(0.34)
    assert modelbench.ext_coupling(ext, antenna, amp) == pytest.approx(0.34, rel=1e-9)


def test_ext_coupling_follows_the_pad2_transfer():
    low, antenna, amp = ext_block(0.2)
    high, *_ = ext_block(0.4)
    assert modelbench.ext_coupling(high, antenna, amp) == pytest.approx(
        2 * modelbench.ext_coupling(low, antenna, amp), rel=1e-9)


# -----------------------------------------------------------------------------
# Seeds of the input block's operating points
# -----------------------------------------------------------------------------
PRINTED_POINT = """\
ct = 0.000000000e+00
xa.xinj.nb = 6.012345678e-01
xa.xmode.nd = 1.890000000e+00
xa.xtrim.g0 = 1.890000000e+00
xa.xinj.xm0.msky130_fd_pr__nfet_01v8#body = 4.4e-10
l.xa.xbal.lprim#branch = -4.7e-06
"""


def test_block_nodes_seed_all_but_the_trim_cell(tmp_path):
    point = tmp_path / "point.txt"
    point.write_text(PRINTED_POINT)
    assert modelbench.block_nodes(point) == {"xa.xinj.nb": "6.012345678e-01", "xa.xmode.nd": "1.890000000e+00"}


@pytest.mark.parametrize("text", [None, "", "ct = 0\nxa.xtrim.b0 = 1.8\n"])
def test_block_nodes_refuse_a_missing_or_empty_point(tmp_path, text):
    point = tmp_path / "point.txt"
    if text is not None:
        point.write_text(text)
    with pytest.raises(RuntimeError):
        modelbench.block_nodes(point)


def test_nodesets_name_the_block_of_either_deck(tmp_path):
    point = tmp_path / "point.txt"
    point.write_text(PRINTED_POINT)
    nodes = modelbench.block_nodes(point)
    assert modelbench.nodesets(nodes).splitlines() == [".nodeset v(xa.xinj.nb)=6.012345678e-01",
                                                       ".nodeset v(xa.xmode.nd)=1.890000000e+00"]
    assert modelbench.nodesets(nodes, prefix="xdut.xin.").splitlines()[0] == \
        ".nodeset v(xdut.xin.xinj.nb)=6.012345678e-01"


def test_seeded_instances_carry_the_names_of_the_seeds():
    text = (Path(modelbench.ROOT) / "spice/ugaro.spice").read_text()
    assert re.search(r"(?m)^xtrim\s.*\sref_trim\s*$", model.subckt(text, "ugaro_input"))
    assert re.search(r"(?m)^xin\s.*\sugaro_input\s*$", model.subckt(text, "ugaro"))
    assert re.search(r"(?m)^xa\s.*\sugaro_input\s*$", modelbench.INPUT)
    assert re.search(r"(?m)^xdut\s.*\sugaro$", modelbench.FIGURE_DECK.format(
        what="macro", corner="tt", include="", controls="", source_ohms=50, load=0.3e-12,
        dut="xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro"))


def test_each_state_deck_holds_its_own_steps():
    args = Namespace(corner="tt", header="header.spice", netlist="cells.spice", vdd=1.8, temp=27.0)
    phases = {"corner": (1.8, 27.0)}
    amps = {"corner": {"g_cm": 1e-3, "c_cm": 1e-12}}
    stems = {state: set(re.findall(r"wrdata run/corner_(\w+?)_[abcn]\.txt", modelbench.input_deck(
        args, "run", phases, amps, 60.0, {}, state))) for state in modelbench.STATES}
    assert stems["antenna"] == ({f"antenna_{code}" for code in modelbench.CODES}
                                | {f"antenna_{name}" for name, *_ in modelbench.CHANGES}
                                | {"antenna_t0_8", "antenna_t85_8"})
    assert stems["reference"] == ({f"reference_{code}" for code in modelbench.CODES}
                                  | {f"reference_{name}" for name, *_ in modelbench.CHANGES})
    assert stems["hot"] == {"hot_8"}
    assert stems["ext"] == {"ext_8", "ext_t0_8", "ext_t85_8"}


def test_start_deck_prints_a_point_for_every_state():
    args = Namespace(corner="tt", header="header.spice", netlist="cells.spice", vdd=1.8, temp=27.0)
    text = modelbench.start_deck(args, "run", {"corner": (1.8, 27.0)}, {"corner": {"g_cm": 1e-3, "c_cm": 1e-12}})
    assert re.findall(r"print all > run/corner_point_(\w+)\.txt", text) == list(modelbench.STATES)
    assert "print op_idd_input_corner" in text


# -----------------------------------------------------------------------------
# Polarity bench of the model alone
# -----------------------------------------------------------------------------
def design_phase(deck):
    found = re.findall(r"(?m)^let design_deg = ([-+0-9.]+)$", (Path(modelbench.ROOT) / deck).read_text())
    assert len(found) == 1, deck
    return float(found[0])


def test_polarity_benches_share_the_design_phase():
    assert design_phase("benches/modelsign.sp") == design_phase("benches/ac.sp")


def test_polarity_card_sets_every_model_parameter():
    deck = (Path(modelbench.ROOT) / "benches/modelsign.sp").read_text()
    card = re.search(r"(?m)^\.model ugaro_tt ugaro\n((?:\+.*\n)+)", deck)
    assert card, "no ugaro_tt card in benches/modelsign.sp"
    given = set(re.findall(r"(\w+)=", card.group(1)))
    source = (Path(modelbench.ROOT) / "model/ugaro.va").read_text()
    declared = set(re.findall(r"(?m)^\s*parameter real (\w+)", source))
    offsets = {"dc0", "dc1", "dc2", "dc3", "dcbase", "dcant", "drref", "dron_ant", "dron_ref"}
    assert given == declared - offsets
