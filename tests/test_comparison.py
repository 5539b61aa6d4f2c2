"""The comparison of every rival, regenerated from scratch: each rival characterised from its extracted
netlist at tt and ss, the committed reports/comparison.md and the datasheets/models written from the
measurements equal to what the measurements give now, and the figures stable against the time step."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from knip import catalog, charz, report, rowbench

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_comparison")



@pytest.fixture(scope="module")
def results():
    """Every rival at tt and ss, and beside them the row bench the TSPC datasheets quote (the same
    measurement as tests/test_tspc_speed.py: one of the two runs it, the other finds it memoised)."""
    jobs = [(name, corner) for name in charz.RIVALS for corner in report.DEFAULT_CORNERS]
    with ThreadPoolExecutor(max_workers=len(jobs) + len(rowbench.CORNERS)) as pool:     # kit.cpu_slots bounds the runs
        row = [pool.submit(rowbench.measure, c) for c in rowbench.CORNERS]
        done = list(pool.map(lambda nc: charz.characterise(*nc), jobs))
        for f in row:
            f.result()
    return {(r["rival"], r["corner"]): r for r in done}


def test_committed_comparison_is_what_the_benches_give(results):
    assert report.summary(report.load()) == report.COMMITTED.read_text(), \
        "reports/comparison.md differs from a fresh characterisation: run `make characterise report`"


def test_every_rival_has_both_corners_and_an_extractor(results):
    for name in charz.RIVALS:
        for corner in report.DEFAULT_CORNERS:
            r = results[(name, corner)]
            assert r["extractor"] == charz.EXTRACTOR and r["area_um2"] > 0 and r["i_ma"] > 0


def test_figures_do_not_move_with_the_time_step(results):
    for (name, corner), r in results.items():
        ts = r["timestep_check"]
        assert ts["divides"][0] == ts["divides"][1], (name, corner, ts)
        assert abs(ts["i_ma"][1] - ts["i_ma"][0]) <= 0.01 * ts["i_ma"][0], (name, corner, ts)
        assert abs(ts["swing_se_v"][1] - ts["swing_se_v"][0]) <= 0.02 * max(ts["swing_se_v"][0], 0.05), (name, corner, ts)
        d, d_half = ts["ck_to_q_ps"]
        assert (d is None) == (d_half is None), (name, corner, ts)
        if d is not None:
            assert abs(d_half - d) <= max(0.03 * d, 0.5), (name, corner, ts)
        assert ts["divides_at_toggle"][0] == ts["divides_at_toggle"][1], (name, corner, ts)


def test_report_and_plots_are_written(results):
    path = report.write()
    text = path.read_text()
    for name in charz.RIVALS:
        assert name in text
    plots = ["sensitivity_tt.png", "sensitivity_ss.png", "toggle_power_area.png"] + \
        [f"transient_{name}.png" for name in charz.RIVALS]
    for plot in plots:
        assert (report.REPORT / plot).stat().st_size > 10_000, plot      # a drawn figure, not an empty file
        assert f"({plot})" in text, f"the report does not show {plot}"


def test_generated_datasheets_and_models_are_current(results):
    for name in catalog.names():
        module = catalog.module_of(name)
        for attr, filename in (("datasheet_text", "datasheet.md"), ("verilog_text", f"{name}.v")):
            fn = getattr(module, attr, None) if module else None
            if fn:
                assert (catalog.cell_dir(name) / filename).read_text() == fn(name), f"{name}/{filename} is stale"
