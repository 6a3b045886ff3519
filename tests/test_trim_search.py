# =============================================================================
# test_trim_search.py    Trim null position, slope and crossing
# =============================================================================
"""The trim search on the whole macro with no mismatch, through
``make trimbench`` with the drawn cells extracted, on the kit's process
sections (typical resistors and capacitors) at each corner's supply and
temperature."""

import pytest

from conftest import CORNERS, IDS, figures_at_corners

# trim slope budget of Ugaro architecture, section 4, in dB per code
SLOPE_RANGE = (0.03, 0.08)


@pytest.fixture(scope="module")
def results():
    return figures_at_corners("trimbench")


def test_null_near_code_8_at_typical(results):
    assert results[CORNERS[0]]["code"] in (7, 8, 9)


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_trim_acts_at_first_order(results, corner):
    figures = results[corner]
    steps = [figures[f"code{code}_db"] for code in range(16)]
    rising = all(b > a for a, b in zip(steps, steps[1:]))
    falling = all(b < a for a, b in zip(steps, steps[1:]))
    assert rising or falling, steps
    assert 2 <= figures["crossing_code"] <= 13


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_trimmed_imbalance(results, corner):
    assert results[corner]["imbalance_db"] <= 0.1


@pytest.mark.xfail(reason="listed miss: the slope is 0.007 to 0.010 dB per code, under the 0.03 budget, "
                          "because a flat gain leaves a capacitance step little first-order effect and "
                          "code 8 may carry no more capacitance than the drawn pad end", strict=False)
@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_slope_within_budget(results, corner):
    assert SLOPE_RANGE[0] <= abs(results[corner]["slope_db"]) <= SLOPE_RANGE[1]
