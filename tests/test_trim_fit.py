# =============================================================================
# test_trim_fit.py    One-port noise form of the trim bench
# =============================================================================
import numpy as np
import pytest

from conftest import ROOT
from ugaro.trimbench import FIT_CODES, Fit, phases_of, probe_copies, step_sum

FREQUENCY = np.linspace(1.3e9, 1.5e9, 21)


def one_port(seed=3):
    """Admittances of 16 codes that add exactly, the rest of the network and
    the form's four coefficients at each frequency."""
    random = np.random.default_rng(seed)
    base = (10e-3 + 4e-3j) * np.ones(len(FREQUENCY))
    steps = [(0.69e-3 + 0.41e-3j) * 2 ** bit * (1 + 0.05 * random.standard_normal() + 0.05j * random.standard_normal())
             for bit in range(4)]
    admittances = {code: base + sum(steps[bit] for bit in range(4) if code >> bit & 1) for code in range(16)}
    rest = (16.3e-3 - 1.3e-3j) * (1 + 0.1 * (FREQUENCY - 1.4e9) / 1e8)
    coefficients = np.stack([1e-21 * (1 + 0.2 * random.random(len(FREQUENCY))),
                             4e-20 * (1 + 0.2 * random.random(len(FREQUENCY))),
                             -3e-20 * (1 + 0.2 * random.random(len(FREQUENCY))),
                             2e-18 * (1 + 0.2 * random.random(len(FREQUENCY)))], axis=-1)
    a, b, c, d = coefficients.T
    powers = {code: (a + b * y.real + c * y.imag + d * np.abs(y) ** 2) / np.abs(y + rest) ** 2
              for code, y in admittances.items()}
    return admittances, rest, powers


def test_fit_recovers_every_code():
    admittances, rest, powers = one_port()
    fit = Fit(FREQUENCY, {code: powers[code] for code in FIT_CODES},
              {code: admittances[code] for code in FIT_CODES}, rest)
    assert fit.residual < 1e-9
    for code in range(16):
        y = step_sum({code: admittances[code] for code in FIT_CODES}, code)
        assert np.allclose(fit.power(y), powers[code], rtol=1e-9, atol=0), code


def test_fit_residual_shows_a_broken_form():
    admittances, rest, powers = one_port()
    powers = dict(powers)
    powers[2] = powers[2] * 1.001
    fit = Fit(FREQUENCY, powers, admittances, rest)
    assert fit.residual > 3e-4


def test_step_sum_adds_each_set_bit():
    admittances = {0: 1.0, 1: 3.0, 2: 5.0, 4: 9.0, 8: 17.0}
    assert step_sum(admittances, 0) == 1.0
    assert step_sum(admittances, 5) == 1.0 + 2.0 + 8.0
    assert step_sum(admittances, 15) == 1.0 + 2.0 + 4.0 + 8.0 + 16.0


def test_one_sweep_at_the_tester_condition():
    assert [phase for phase, _, _ in phases_of(1.8, 27)] == ["tester"]
    assert [phase for phase, _, _ in phases_of(1.71, 85)] == ["tester", "corner"]


def test_probe_copies_cut_the_trim_port():
    text = probe_copies((ROOT / "spice/ugaro.spice").read_text())
    lines = [line.split() for line in text.splitlines() if line.split()]
    header = next(words for words in lines if words[:2] == [".subckt", "ugaro_input_probe"])
    assert header[-3:] == ["p2t", "p2cut", "vss_sw"]
    trim = next(words for words in lines if words[0] == "xtrim")
    assert trim[1] == "p2cut" and trim[-1] == "ref_trim"
    assert next(words for words in lines if words[0] == "rw_ref")[1:3] == ["p2f", "p2t"]
    macro = next(words for words in lines if words[0] == "xin")
    assert macro[-4:] == ["p2t", "p2cut", "vss_sw", "ugaro_input_probe"]


def test_probe_copies_refuse_a_changed_top_level():
    text = (ROOT / "spice/ugaro.spice").read_text().replace("xtrim  p2t", "xtrim  p2u")
    with pytest.raises(ValueError):
        probe_copies(text)
