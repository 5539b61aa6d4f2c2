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


def test_a_run_that_stops_on_a_too_small_step_is_repeated_at_half_the_step(build_dir):
    """At mos_ff/hbt_bcs, 2 GHz and 10 mV, ngspice stops 0.17 ns into the run at the bench's step; the
    bench repeats it at half the step (and would raise after two halvings)."""
    from knip import sim
    dut = charz.dut_of(charz.rival("ecl_div2"))
    ff = charz.extra_corner("ff")
    with pytest.raises(sim.SimError, match="Timestep too small"):
        divbench.simulate(dut, ff, build_dir / "ff", 2e9, 0.01, halvings_left=0)
    w = divbench.simulate(dut, ff, build_dir / "ff", 2e9, 0.01)
    assert w.t[-1] >= 0.99 * (divbench.SETTLE_CYCLES + divbench.MEASURE_CYCLES) / 2e9
