"""OpenSTA's report_power on each row cell against the power ngspice draws for the same operation
(knip.powercheck, issue 28: internal power as OpenSTA counts it), at every Liberty corner; the Liberty from
before issue 28 failing where it double-counts the loads' energy and where holding Q = 1 cost a clock cycle
0.6 fJ; and the check failing, never passing, when OpenSTA, a Liberty file or a readable report is missing."""
from pathlib import Path

import numpy as np
import pytest

from knip import kit, libbench, liberty, powercheck as P, sim

pytestmark = pytest.mark.xdist_group("test_power_sta")

BEFORE_28 = Path(__file__).parent / "cases" / "liberty_before_28"
SCRATCH = P.WORK / "test"

REPORT = """<<knip report_power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.009950e-05 1.440000e-05 2.867124e-10 5.449979e-05 100.0%
Combinational        0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.009950e-05 1.440000e-05 2.867124e-10 5.449979e-05 100.0%
                            73.6%        26.4%         0.0%
knip report_power>>
"""


@pytest.mark.parametrize("corner", liberty.LIBERTY_CORNERS)
def test_opensta_power_is_the_simulated_power(corner):
    found = P.check([corner])
    assert [f.scenario for f in found] == P.scenarios(corner)
    print("\n".join(str(f) for f in found))
    assert all(f.ok for f in found), "\n".join(str(f) for f in found if not f.ok)


@pytest.fixture(scope="module")
def before_28():
    """The check of tspc_dff on the typical Liberty from before issue 28, by scenario."""
    return {f.scenario: f for f in P.check(["typ"], cells=("tspc_dff",), lib_dir=BEFORE_28)}


def test_load_energy_inside_internal_power_fails(before_28):
    """The typical tspc_dff.lib from before issue 28 carries each load's 1/2 C VDD^2 in Q's and QB's
    internal power, which OpenSTA adds again as switching power: the comparison fails at 10 and 25 fF, and the
    overshoot grows with the load by exactly that second count (both outputs toggle once a period)."""
    found = {s.load_pf: f for s, f in before_28.items() if s.held_d is None}
    for load in (0.01, 0.025):
        assert not found[load].ok, str(found[load])
    vdd = libbench.pvt("typ").vdd_v
    overshoot = {c: f.sta_uw - f.sim_uw for c, f in found.items()}
    twice = (0.025 - 0.01) * vdd ** 2 / P.PERIOD_NS * 1e3     # pF V^2 / ns = mW
    assert overshoot[0.025] - overshoot[0.01] == pytest.approx(twice, rel=0.05), overshoot


def test_holding_q_high_at_a_cost_fails(before_28):
    """Before issue 28, a tspc_dff holding D = Q = 1 cost 0.6 fJ a clock cycle by its CLK `when` tables and
    almost nothing in simulation: the comparison fails on it."""
    (hold,) = [f for s, f in before_28.items() if s.held_d == 1]
    assert not hold.ok and hold.sta_uw - hold.sim_uw > 2 * P.FLOOR_FJ / P.PERIOD_NS, str(hold)


def test_opensta_counts_the_dividers_outputs_only_as_generated_clocks():
    """OpenSTA 3.1.0 leaves tspc_div2's Q and QB without activity (no switching power) by itself and with
    activity set on the pins; declared as generated clocks, each toggles once a clock period."""
    s = P.Scenario("tspc_div2", "typ", 0.01)
    lib = P.lib_file(s.cell, s.corner)
    for ignored in ("", "set_power_activity -pins {u1/Q u1/QB} -activity 1 -duty 0.5",
                    "set_power_activity -input -activity 1 -duty 0.5"):
        assert P.sta_power(s, lib, ignored).switching == 0.0, ignored
    per_output = 0.5 * s.load_pf * libbench.pvt("typ").vdd_v ** 2 / P.PERIOD_NS * 1e-3     # W
    assert P.sta_power(s, lib).switching == pytest.approx(2 * per_output, rel=1e-5)


def test_a_missing_liberty_file_is_an_error():
    empty = SCRATCH / "no_liberty"
    empty.mkdir(parents=True, exist_ok=True)
    with pytest.raises(FileNotFoundError, match="no Liberty file"):
        P.check(["typ"], lib_dir=empty)


def test_a_garbled_liberty_file_is_an_error():
    broken = SCRATCH / "garbled"
    broken.mkdir(parents=True, exist_ok=True)
    text = P.lib_file("tspc_div2", "typ").read_text()
    (broken / "tspc_div2.lib").write_text(text[:len(text) // 3])
    with pytest.raises(P.StaError, match="exited"):
        P.check(["typ"], cells=("tspc_div2",), lib_dir=broken)


def test_opensta_not_found_is_an_error(monkeypatch):
    nothing = SCRATCH / "empty_path"
    nothing.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PATH", str(nothing))
    with pytest.raises(kit.KitError, match="`sta` is not on PATH"):
        P.check(["typ"], cells=("tspc_div2",))


def test_the_report_reads():
    assert P.parse_sta_output(REPORT, "sample").total == 5.449979e-05


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Macro  ", "Macr0  "),                                      # a line it cannot read
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("Pad")),    # a group missing
    lambda t: t.replace("2.867124e-10 5.449979e-05", "2.867124e-10 5.549979e-05"),   # a row that does not add up
    lambda t: t.replace("Total                4.009950e-05", "Total                4.109950e-05"),  # nor the groups
    lambda t: t.replace("100.0%\nComb", "nan%\nComb"),
    lambda t: "Warning: tspc_dff.lib line 3, unknown attribute.\n" + t,              # anything else OpenSTA says
    lambda t: t.replace("knip report_power>>\n", ""),                                # a report cut short
    lambda t: "",
])
def test_a_report_it_cannot_read_is_an_error(garble):
    with pytest.raises(P.StaError):
        P.parse_sta_output(garble(REPORT), "garbled")


def test_a_simulation_that_does_something_else_is_an_error():
    """Q must do what the scenario says at each counted period's end (alternate, or hold D)."""
    t0, _ = P.window_ns()
    t = np.linspace(0, t0 + P.COUNT_PERIODS * P.PERIOD_NS, 2001)
    held_high = np.ones_like(t)
    with pytest.raises(sim.SimError, match="not what the scenario does"):
        P._expect_q(P.Scenario("tspc_div2", "typ", 0.01), t, held_high)
    with pytest.raises(sim.SimError, match="not what the scenario does"):
        P._expect_q(P.Scenario("tspc_dff", "typ", 0.001, 0), t, held_high)
    with pytest.raises(sim.SimError, match="between the rails"):
        P._expect_q(P.Scenario("tspc_dff", "typ", 0.001, 1), t, 0.5 * held_high)
