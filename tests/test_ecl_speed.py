"""CI check of the extracted ecl_div2 (Magic R+C, with its extracted bias_ecl), straight on the shared
divider bench: at the stated point (ecl.CI_GHZ input, ecl.CI_AMP_V differential peak) it divides and its
Q-QB swing reaches ecl.CI_SWING_V at tt (hbt_typ) and at ss (hbt_wcs, 125 C, supply -10 %)."""
import pytest

from knip import charz, divbench

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_speed")

CORNERS = ["tt", "ss"]


@pytest.fixture(scope="module")
def dut():
    return charz.dut_of(charz.rival("ecl_div2"))


@pytest.mark.parametrize("corner", CORNERS)
def test_divides_with_stated_swing(dut, corner, build_dir):
    from knip.cells import ecl
    c = charz.CORNERS[corner]
    f = ecl.CI_GHZ * 1e9
    w = divbench.simulate(dut, c, build_dir / "bench", f, ecl.CI_AMP_V)
    assert divbench.divides(w, f, dut.vdd * c.vdd_scale)
    _, diff = divbench.swing(w, f)
    assert diff >= ecl.CI_SWING_V, f"{corner}: Q-QB swing {diff:.3f} V below {ecl.CI_SWING_V} V"


def test_does_not_divide_far_beyond_its_rate(dut, build_dir):
    """The bench can fail: at twice the rate the datasheet states, the extracted divider does not divide."""
    c = charz.CORNERS["tt"]
    f = 200e9
    w = divbench.simulate(dut, c, build_dir / "bench", f, 0.4)
    assert not divbench.divides(w, f, dut.vdd * c.vdd_scale)
