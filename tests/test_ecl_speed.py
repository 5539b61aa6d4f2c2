"""The bench can fail on the extracted ecl_div2 (Magic R+C, with its extracted bias_ecl): at 200 GHz, over
twice the rate it states, it does not divide. Its stated point (divides, Q-QB swing at tt and ss) is
checked with its model in tests/test_models.py."""
import pytest

from knip import charz, divbench

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_speed")


def test_does_not_divide_far_beyond_its_rate(build_dir):
    dut = charz.dut_of(charz.rival("ecl_div2"))
    c = charz.CORNERS["tt"]
    f = 200e9
    w = divbench.simulate(dut, c, build_dir / "bench", f, 0.4)
    assert not divbench.divides(w, f, dut.vdd * c.vdd_scale)
