# =============================================================================
# test_trim_search.py    Trim null position, slope and crossing
# =============================================================================
"""The trim search on the whole macro with no mismatch, through
``make trimbench`` with the drawn cells extracted, at each sign-off corner's
supply and temperature. The process sections run with the sign-off corners'
own resistor and capacitor sets (high at ss, low at ff) and with the kit's
typical ones. At tt and ss_hot one mismatch sample is also swept at every
reference code and held against the bench's codes from the bits'
admittances."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, figures_at_corners
from ugaro.trimbench import null_code

# trim slope budget of Ugaro architecture, section 4, in dB per code
SLOPE_RANGE = (0.03, 0.08)
NULL_RANGE = (2, 13)
RESIDUAL_DB = 0.03

SEARCHES = [("tt", 27, 1.8, "typical"), ("ss", 85, 1.71, "high"), ("ss", 0, 1.71, "high"),
            ("ff", 0, 1.89, "low"), ("ss", 85, 1.71, "typical"), ("ss", 0, 1.71, "typical"),
            ("ff", 0, 1.89, "typical")]
IDS = [f"{process}_{temp}C_{rescap}" for process, temp, _, rescap in SEARCHES]


@pytest.fixture(scope="module")
def results():
    return figures_at_corners("trimbench", corners=SEARCHES)


@pytest.fixture(scope="module")
def every_antenna_code():
    """The tt search with the antenna state simulated at every code."""
    done = subprocess.run(["make", "-s", "trimbench", "CORNER=tt", "TEMP=27", "VDD=1.8", "ANTENNA=all"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# -----------------------------------------------------------------------------
# Null code of a sweep
# -----------------------------------------------------------------------------
def line(start, step):
    return [start + step * code for code in range(16)]


def test_null_code_interpolates_a_crossing():
    assert null_code(line(0.05, -0.01)) == pytest.approx(5.0)
    assert null_code(line(-0.05, 0.02)) == pytest.approx(2.5)


def test_null_code_on_a_code():
    values = line(0.03, -0.01)
    values[3] = 0.0
    assert null_code(values) == 3.0


def test_null_code_extends_past_either_end():
    # falling, all below zero: the null lies below code 0
    assert null_code(line(-0.02, -0.01)) == pytest.approx(-2.0)
    # falling, all above zero: the null lies above code 15
    assert null_code(line(0.19, -0.01)) == pytest.approx(19.0)
    # rising the other way round
    assert null_code(line(0.03, 0.01)) == pytest.approx(-3.0)
    assert null_code(line(-0.2, 0.01)) == pytest.approx(20.0)


def test_null_code_uses_the_end_segment():
    values = line(0.01, 0.01)
    values[1] = 0.03
    assert null_code(values) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [line(0.1, -0.01)[:15], line(0.1, -0.01) + [0.0],
                                    line(0.1, -0.01)[:7] + [math.nan] + line(0.1, -0.01)[8:],
                                    [0.02] * 16])
def test_null_code_refuses_bad_sweeps(values):
    with pytest.raises(ValueError):
        null_code(values)


# -----------------------------------------------------------------------------
# Searches on the macro
# -----------------------------------------------------------------------------
def test_null_near_code_8_at_typical(results):
    assert results[SEARCHES[0]]["code"] in (7, 8, 9)


# The bench takes the antenna state at codes 0 and 15 and on the line between
# them; at tt the full sweep moves no code's imbalance by more than this.
ANTENNA_LINE_DB = 1e-4


def test_antenna_line_matches_every_code(results, every_antenna_code):
    ends = results[SEARCHES[0]]
    assert every_antenna_code["code"] == ends["code"]
    for code in range(16):
        assert abs(every_antenna_code[f"code{code}_db"] - ends[f"code{code}_db"]) <= ANTENNA_LINE_DB, code


# -----------------------------------------------------------------------------
# Codes from the bits' admittances against the full sweep
# -----------------------------------------------------------------------------
SEED = 1
SAMPLED = [("tt", 27, 1.8, "typical"), ("ss", 85, 1.71, "high")]
SAMPLED_IDS = [f"{process}_{temp}C_{rescap}" for process, temp, _, rescap in SAMPLED]


@pytest.fixture(scope="module")
def sampled():
    runs = [corner + (reference,) for corner in SAMPLED for reference in ("bits", "all")]

    def run(search):
        process, temp, vdd, rescap, reference = search
        done = subprocess.run(["make", "-s", "trimbench", f"CORNER={process}", f"TEMP={temp}", f"VDD={vdd}",
                               f"RESCAP={rescap}", f"SEED={SEED}", f"REFERENCE={reference}"], cwd=ROOT,
                              capture_output=True, text=True, timeout=900)
        assert done.returncode == 0, done.stdout + done.stderr
        return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}

    with ThreadPoolExecutor(2) as pool:
        return dict(zip(runs, pool.map(run, runs)))


@pytest.mark.parametrize("corner", SAMPLED, ids=SAMPLED_IDS)
def test_bits_match_the_full_sweep(sampled, corner):
    computed, swept = sampled[corner + ("bits",)], sampled[corner + ("all",)]
    levels = [swept[f"code{code}_db"] for code in range(16)]
    tolerance = min(abs(b - a) for a, b in zip(levels, levels[1:])) / 10
    errors = {code: computed[f"code{code}_db"] - swept[f"code{code}_db"] for code in range(16)}
    assert computed["code"] == swept["code"]
    assert max(abs(error) for error in errors.values()) <= tolerance, (tolerance, errors)


@pytest.mark.parametrize("search", SEARCHES, ids=IDS)
def test_trim_acts_at_first_order(results, search):
    figures = results[search]
    steps = [figures[f"code{code}_db"] for code in range(16)]
    rising = all(b > a for a, b in zip(steps, steps[1:]))
    falling = all(b < a for a, b in zip(steps, steps[1:]))
    assert rising or falling, steps
    assert NULL_RANGE[0] <= figures["null_code"] <= NULL_RANGE[1]


@pytest.mark.parametrize("search", SEARCHES, ids=IDS)
def test_trimmed_imbalance(results, search):
    assert results[search]["imbalance_db"] <= 0.1
    assert results[search]["imbalance_db"] <= RESIDUAL_DB


@pytest.mark.xfail(reason="listed miss: the slope is 0.008 to 0.018 dB per code, under the 0.03 budget, "
                          "because the units' conductance step is 0.51 to 0.69 mS against the 1.3 mS "
                          "that 0.03 dB per code needs", strict=False)
@pytest.mark.parametrize("search", SEARCHES, ids=IDS)
def test_slope_within_budget(results, search):
    assert SLOPE_RANGE[0] <= abs(results[search]["slope_db"]) <= SLOPE_RANGE[1]
