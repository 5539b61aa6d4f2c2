"""cml_lat_tail and cml_div2_tail: kit DRC zero errors, LVS match against the hand-written schematics,
block LEF equal to the regenerated one and sitting on the layout's pins, pairs length-matched."""
import pytest

from knip import catalog, drc, lvs, views
from knip.cells import cml
from knip.rules import rule

from cml_support import built


@pytest.mark.parametrize("name", ["cml_lat_tail", "cml_div2_tail"])
def test_drc_clean(name, build_dir):
    gds, _ = built(name, build_dir)
    result = drc.run_drc(gds, name, build_dir / f"drc_{name}")
    assert result.clean, result.summary()


@pytest.mark.parametrize("name", ["cml_lat_tail", "cml_div2_tail"])
def test_lvs_matches(name, build_dir):
    gds, netlist = built(name, build_dir)
    result = lvs.run_lvs(gds, name, netlist, build_dir / f"lvs_{name}")
    assert result.match, result.summary()


@pytest.mark.parametrize("name", ["cml_lat_tail", "cml_div2_tail"])
def test_committed_lef_is_current_and_on_the_pins(name):
    e = catalog.entry(name)
    committed = (catalog.cell_dir(name) / f"{name}.lef").read_text()
    assert committed == e.lef(name), "LEF out of date: python -m knip views"
    assert views.lef_matches_layout(committed, e.build()) == []


def test_pairs_are_matched():
    routing = cml.div2_routing(cml.CELLS["cml_lat_tail"]())
    for pair in routing.pairs:
        assert abs(routing.mismatch_um(pair)) <= rule("V2.a") + rule("V2.b"), routing.report()
        assert routing.nets[pair[0]].vias == routing.nets[pair[1]].vias, routing.report()
