"""bias_vb: kit DRC clean, LVS match, and the stated DC test on its extracted netlist at typ and slow."""
import pytest

from knip import bench, catalog, drc, lvs, sim, views
from knip.cells import bias

from cml_support import built


def test_drc_and_lvs(build_dir):
    gds, netlist = built("bias_vb", build_dir)
    d = drc.run_drc(gds, "bias_vb", build_dir / "drc")
    assert d.clean, d.summary()
    l = lvs.run_lvs(gds, "bias_vb", netlist, build_dir / "lvs")
    assert l.match, l.summary()


def test_committed_lef_is_current():
    e = catalog.entry("bias_vb")
    committed = (catalog.cell_dir("bias_vb") / "bias_vb.lef").read_text()
    assert committed == e.lef("bias_vb")
    assert views.lef_matches_layout(committed, e.build()) == []


@pytest.mark.parametrize("corner_name, corner", [("typ", sim.TYPICAL), ("slow", sim.SLOW)])
def test_extracted_dc_point_meets_the_stated_values(corner_name, corner, build_dir):
    net = bench.extracted("bias_vb").netlist
    m = bias.dc_point(net, corner, build_dir)
    for key, (value, tol) in bias.TARGETS[corner_name].items():
        assert abs(m[key] - value) <= tol, f"{corner_name} {key}: {m[key]} vs {value} +- {tol}"
