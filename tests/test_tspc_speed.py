"""The reason for tspc_div2: after Magic R+C extraction, at mos_tt and at mos_ss, it toggles at least
twice as fast as the kit's sg13g2_dfrbp_1 wired as a divide-by-2 (QN -> D, same bench, same extractor),
and it uses less energy per output cycle at a frequency both reach at that corner (knip.rowbench)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from knip import rowbench

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_tspc_speed")


@pytest.fixture(scope="module")
def both_corners():
    with ThreadPoolExecutor(len(rowbench.CORNERS)) as pool:     # the job slots bound the simulations
        return dict(zip(rowbench.CORNERS, pool.map(rowbench.measure, rowbench.CORNERS)))


@pytest.fixture(params=list(rowbench.CORNERS))
def measured(both_corners, request):
    return both_corners[request.param]


def test_twice_as_fast_as_the_kit_flop(measured):
    tspc, kit = measured["tspc_div2"], measured["dfrbp_div2"]
    print(f"fmax {measured['corner']}: tspc_div2 {tspc['fmax_ghz']} GHz, dfrbp_1 div2 {kit['fmax_ghz']} GHz")
    assert tspc["fmax_ghz"] >= 2 * kit["fmax_ghz"]


def test_less_energy_per_output_cycle(measured):
    tspc, kit = measured["tspc_div2"], measured["dfrbp_div2"]
    assert 0 < tspc["energy_fj"] < kit["energy_fj"]


def test_an_unknown_corner_is_refused():
    with pytest.raises(KeyError, match="unknown corner 'xx'"):
        rowbench.measure("xx")


def test_only_the_dynamic_flop_has_a_lowest_rate(both_corners):
    for corner, m in both_corners.items():
        assert m["tspc_div2"]["fmin_khz"] > 0 and m["dfrbp_div2"]["fmin_khz"] is None, corner
