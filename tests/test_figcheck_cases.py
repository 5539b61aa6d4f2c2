"""Every kind of figure check fails just past its limit: the committed figure doubled and halved, the typ
and slow figures exchanged, a band's edges exchanged, a delay taken from the other clock edge, a point
figure 7 % off (its tolerance is 5 %), a swing-limited toggle rate labelled as a division limit."""
import pytest

from knip import charz, figcheck, measurements as M

pytestmark = pytest.mark.xdist_group("test_figcheck_cases")


def figures(cell, corner):
    return M.by_cell_corner(M.load())[(cell, corner)]


def failed(cell, corner, kind, **changes):
    """The findings of one kind of check on the committed figures with `changes`, keyed by quantity."""
    f = dict(figures(cell, corner), **changes)
    found = getattr(figcheck.RivalChecks(cell, corner, f), kind)()
    return {M.split(x.key)[2] for x in found if not x.ok}


def test_the_committed_figures_pass_these_checks():
    for cell, corner, kind in [("tspc_div2", "typ", "toggle"), ("cml_div2_tail", "typ", "band"),
                               ("tspc_div2", "typ", "self_oscillation"), ("tspc_div2", "typ", "point")]:
        assert not failed(cell, corner, kind), (cell, corner, kind)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_toggle_rate_doubled_or_halved_fails(scale):
    f = figures("tspc_div2", "typ")["toggle_ghz"]
    assert "toggle_ghz" in failed("tspc_div2", "typ", "toggle", toggle_ghz=f * scale, toggle_division_ghz=f * scale)


def test_typ_and_slow_toggle_rates_exchanged_fail():
    slow = figures("tspc_div2", "slow")["toggle_ghz"]
    assert "toggle_ghz" in failed("tspc_div2", "typ", "toggle", toggle_ghz=slow, toggle_division_ghz=slow)
    typ = figures("tspc_div2", "typ")["toggle_ghz"]
    assert "toggle_ghz" in failed("tspc_div2", "slow", "toggle", toggle_ghz=typ, toggle_division_ghz=typ)


def test_a_swing_limited_rate_labelled_as_division_fails():
    swing = [(cell, corner) for (cell, corner), f in M.by_cell_corner(M.load()).items()
             if f.get("toggle_limit") == "swing"]
    assert swing, "no swing-limited toggle rate is committed to try this on"
    cell, corner = swing[0]
    f = figures(cell, corner)
    assert failed(cell, corner, "toggle", toggle_limit="division", toggle_division_ghz=f["toggle_ghz"])


@pytest.mark.parametrize("edge, scale", [("band200_max_ghz", 2.0), ("band200_max_ghz", 0.5),
                                         ("band200_min_ghz", 2.0), ("band200_min_ghz", 0.5)])
def test_a_band_edge_doubled_or_halved_fails(edge, scale):
    f = figures("cml_div2_tail", "typ")
    assert edge in failed("cml_div2_tail", "typ", "band", **{edge: f[edge] * scale})


def test_a_band_with_its_edges_exchanged_fails():
    f = figures("cml_div2_tail", "typ")
    assert failed("cml_div2_tail", "typ", "band", band200_min_ghz=f["band200_max_ghz"],
                  band200_max_ghz=f["band200_min_ghz"])


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_curve_threshold_doubled_or_halved_fails(scale):
    """The lowest threshold above the search's floor."""
    f = figures("cml_div2_tail", "typ")
    above = [i for i, (g, a) in enumerate(f["curve"]) if a is not None and a > charz.A_LO]
    k = min(above, key=lambda i: f["curve"][i][1])
    curve = [list(p) for p in f["curve"]]
    curve[k][1] *= scale
    assert "curve" in failed("cml_div2_tail", "typ", "curve", curve=curve)


def test_a_threshold_below_the_search_floor_fails():
    f = figures("cml_div2_tail", "typ")
    curve = [[g, None if a is None else a] for g, a in f["curve"]]
    curve[0][1] = charz.A_LO / 2
    assert "curve" in failed("cml_div2_tail", "typ", "curve", curve=curve)


@pytest.mark.parametrize("change", [2.0, 0.5, None])
def test_a_self_oscillation_doubled_halved_or_denied_fails(change):
    f = figures("tspc_div2", "typ")["self_osc_ghz"]
    assert f, "tspc_div2 oscillates with its clock at VDD/2"
    stated = None if change is None else f * change
    assert "self_osc_ghz" in failed("tspc_div2", "typ", "self_oscillation", self_osc_ghz=stated)


def test_a_self_oscillation_stated_where_there_is_none_fails():
    none = [(cell, corner) for (cell, corner), f in M.by_cell_corner(M.load()).items()
            if "self_osc_ghz" in f and f["self_osc_ghz"] is None]
    assert none, "every rival oscillates: no case to try"
    cell, corner = none[0]
    assert "self_osc_ghz" in failed(cell, corner, "self_oscillation", self_osc_ghz=2 * figures(cell, corner)["self_osc_bound_ghz"])


@pytest.mark.parametrize("quantity", ["i_ma", "swing_v", "swing_se_v", "energy_fj", "delay_ps"])
@pytest.mark.parametrize("scale", [2.0, 0.5, 1.07, 0.93])
def test_a_point_figure_off_fails(quantity, scale):
    f = figures("tspc_div2", "typ")[quantity]
    assert quantity in failed("tspc_div2", "typ", "point", **{quantity: f * scale})


def test_a_delay_from_the_other_clock_edge_fails():
    f = figures("tspc_div2", "typ")
    other = f["delay_ps"] + 0.5e3 / f["point_ghz"]
    assert "delay_ps" in failed("tspc_div2", "typ", "point", delay_ps=other)


def test_typ_and_slow_currents_exchanged_fail():
    assert "i_ma" in failed("cml_div2_tail", "typ", "point", i_ma=figures("cml_div2_tail", "slow")["i_ma"])


def test_an_area_doubled_fails():
    f = figures("tspc_div2", "typ")
    found = figcheck.RivalChecks("tspc_div2", "typ", dict(f, area_um2=2 * f["area_um2"])).conditions(
        figcheck.gds_area_um2("tspc_div2"))
    assert [x for x in found if x.key.endswith(".area_um2") and not x.ok]


@pytest.mark.parametrize("quantity, scale", [("row_toggle_ghz", 2.0), ("row_toggle_ghz", 0.5),
                                             ("row_fmin_khz", 2.0), ("row_fmin_khz", 0.5),
                                             ("row_energy_fj", 2.0), ("row_energy_fj", 0.5)])
def test_a_row_bench_figure_doubled_or_halved_fails(quantity, scale):
    f = figures("tspc_div2", "slow")
    assert f[quantity], quantity
    changed = dict(f, **{quantity: f[quantity] * scale, "row_fmin_on_floor": False})
    found = figcheck.row_findings("tspc_div2", "slow", changed)
    assert [x for x in found if x.key.endswith(quantity) and not x.ok]


def test_a_ratio_doubled_fails():
    data = M.load()
    k = "tspc_div2.typ.toggle_ratio_to_baseline"
    found = figcheck.ratio_findings(dict(data, **{k: 2 * data[k]}))
    assert [x for x in found if x.key == k and not x.ok]


def leak_failed(cell, corner, **changes):
    """The leakage-hold findings on the committed figures with `changes`, failing ones by quantity."""
    f = dict(figures(cell, corner), **changes)
    return {M.split(x.key)[2] for x in figcheck.leak_findings(cell, corner, f) if not x.ok}


def test_the_committed_leakage_hold_passes():
    assert not leak_failed("tspc_dff", "slow")


@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_a_leakage_hold_just_past_either_bracket_fails(scale):
    """Brackets at 0.9x and 1.1x: 15 % short, the stated state still holds at 1.1x; 15 % long, it no longer
    holds at 0.9x."""
    hold = figures("tspc_dff", "slow")["leak_hold_us"]
    assert "leak_hold_us" in leak_failed("tspc_dff", "slow", leak_hold_us=round(hold * scale, 3))


def test_a_leakage_hold_of_another_state_fails():
    f = figures("tspc_dff", "slow")
    other = "CLK&D&Q" if f["leak_hold_state"] != "CLK&D&Q" else "!CLK&!D&!Q"
    assert {"leak_hold_us", "leak_hold_state"} <= leak_failed("tspc_dff", "slow", leak_hold_state=other)


def test_a_leakage_hold_denied_or_invented_fails():
    """None where a state stops holding within the watch, and a hold where every state lasts it."""
    assert "leak_hold_us" in leak_failed("tspc_dff", "slow", leak_hold_us=None, leak_hold_state=None)
    typ = figures("tspc_div2", "typ")
    assert typ["leak_hold_us"] is None, "tspc_div2 at typ was measured holding to the watch's end"
    assert "leak_hold_us" in leak_failed("tspc_div2", "typ", leak_hold_us=5.0, leak_hold_state="CLK&Q")
