"""The bench can fail on the extracted ecl_div2 (Magic R+C, with its extracted bias_ecl): at 200 GHz, over
twice the rate it states, it does not divide. Its stated point (divides, Q-QB swing at typ and slow) is
checked with its model in tests/test_models.py."""
import pytest

from knip import charz, division, divbench, sim

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_speed")


def test_does_not_divide_far_beyond_its_rate(build_dir):
    dut = charz.dut_of(charz.rival("ecl_div2"))
    c = sim.TYPICAL
    f = 200e9
    w = divbench.simulate(dut, c, build_dir / "bench", f, 0.4)
    assert not divbench.divides(w, f, dut.vdd * c.vdd_scale)


def test_a_run_that_stops_on_a_too_small_step_is_repeated_at_half_the_step(build_dir):
    """At mos_ff/hbt_bcs/res_bcs (typ's temperature and supply), 2 GHz and 10 mV, ngspice stops 0.17 ns
    into the run at the bench's step; the bench repeats it at half the step (and would raise after two
    halvings)."""
    dut = charz.dut_of(charz.rival("ecl_div2"))
    ff = sim.TYPICAL.with_(mos="mos_ff", hbt="hbt_bcs", res="res_bcs", name="ff")
    with pytest.raises(sim.SimError, match="Timestep too small"):
        divbench.simulate(dut, ff, build_dir / "ff", 2e9, 0.01, halvings_left=0)
    w = divbench.simulate(dut, ff, build_dir / "ff", 2e9, 0.01)
    assert w.t[-1] >= 0.99 * (division.SETTLE_CYCLES + division.COUNT_CYCLES + 1) / 2e9
