"""Every figure of reports/measurements.json against simulations of its own (knip.figcheck), and the
committed comparison and datasheets equal to what the report writes from that file."""
import pytest

from knip import catalog, charz, figcheck, measurements as M, report, spec

# one worker runs the checks (they spread over the job slots themselves)
pytestmark = pytest.mark.xdist_group("test_figures")


@pytest.fixture(scope="module")
def findings():
    return figcheck.check(M.load())


def test_every_committed_figure_holds(findings):
    bad = [f for f in findings if not f.ok]
    assert not bad, "\n".join(f"{f.key}: {f.what}" for f in bad)


def test_every_rival_is_measured_at_the_default_corners():
    data = M.load()
    for name in charz.RIVALS:
        for corner in spec.corner_set("default"):
            for q in ("toggle_ghz", "band200_max_ghz", "i_ma", "area_um2", "self_osc_bound_ghz"):
                assert M.key(name, corner, q) in data, M.key(name, corner, q)
    for corner in spec.corner_set("default"):
        assert M.key("tspc_div2", corner, "row_toggle_ratio_to_baseline") in data


def test_a_figure_no_check_covers_fails():
    data = {k: v for k, v in M.load().items() if k.startswith("tspc_div2.typ.area")}
    data["tspc_div2.typ.made_up_ghz"] = 1.0
    found = {f.key: f for f in figcheck.check(data)}
    assert not found["tspc_div2.typ.made_up_ghz"].ok


def test_committed_comparison_is_written_from_the_measurements():
    assert report.summary(report.load()) == report.COMMITTED.read_text(), \
        "reports/comparison.md differs from what measurements.json gives: run `make report`"


def test_generated_datasheets_and_models_are_current():
    for name in catalog.names():
        module = catalog.module_of(name)
        for attr, filename in (("datasheet_text", "datasheet.md"), ("verilog_text", f"{name}.v")):
            fn = getattr(module, attr, None) if module else None
            if fn:
                assert (catalog.cell_dir(name) / filename).read_text() == fn(name), f"{name}/{filename} is stale"


def test_report_and_plots_are_written():
    path = report.write()
    text = path.read_text()
    for name in charz.RIVALS:
        assert name in text
    plots = [f"sensitivity_{c}.png" for c in report.DEFAULT_CORNERS] + ["toggle_power_area.png"] + \
        [f"transient_{name}.png" for name in charz.RIVALS]
    for plot in plots:
        assert (report.REPORT / plot).stat().st_size > 10_000, plot      # a drawn figure, not an empty file
        assert f"({plot})" in text, f"the report does not show {plot}"


def test_an_unknown_corner_is_refused():
    from knip import rowbench, sim
    with pytest.raises(KeyError, match="unknown corner 'xx'"):
        rowbench.measure("xx")
    with pytest.raises(KeyError, match="unknown corner 'xx'; the spec"):
        sim.corner("xx")
