# =============================================================================
# test_bias.py    Pair current and mirror headroom at the four corners
# =============================================================================
"""The bias bench through ``make bench-bias`` on the kit's process sections
(typical resistors and capacitors) at each corner's supply and temperature."""

import pytest

from conftest import CORNERS, IDS, figures_at_corners

TRACKING = 0.10


@pytest.fixture(scope="module")
def results():
    return figures_at_corners("bench-bias", r"bias\.")


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_pair_current_tracks_typical(results, corner):
    typical = results[CORNERS[0]]["pair1_ma"]
    figures = results[corner]
    assert 3.0 < typical < 5.0
    assert abs(figures["pair1_ma"] / typical - 1) <= TRACKING
    assert figures["pair2_ma"] == pytest.approx(figures["pair1_ma"], rel=1e-3)


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_mirrors_above_vdsat(results, corner):
    figures = results[corner]
    assert figures["m10_margin_v"] > 0.1
    assert figures["m12_margin_v"] > 0.03


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_pair_drain_follows_the_replica(results, corner):
    figures = results[corner]
    assert abs(figures["d1_v"] - figures["replica_vds_v"]) < 0.05
