"""The CML latches and dividers, with and without tail: kit DRC zero errors, LVS match against the
hand-written schematics, block LEF equal to the regenerated one and on the layout's pins (a pin moved
off its shape is caught), pairs length-matched in the dividers' channels."""
import re

import pytest

from knip import catalog, drc, lvs, views
from knip.cells import cml
from knip.rules import rule

from cml_support import built

CELLS = ["cml_lat_tail", "cml_div2_tail", "cml_lat_pseudo", "cml_div2_pseudo"]


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean(name, build_dir):
    gds, _ = built(name, build_dir)
    result = drc.run_drc(gds, name, build_dir / f"drc_{name}")
    assert result.clean, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches(name, build_dir):
    gds, netlist = built(name, build_dir)
    result = lvs.run_lvs(gds, name, netlist, build_dir / f"lvs_{name}")
    assert result.match, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_current_and_on_the_pins(name):
    e = catalog.entry(name)
    committed = (catalog.cell_dir(name) / f"{name}.lef").read_text()
    assert committed == e.lef(name), "LEF out of date: python -m knip views"
    assert views.lef_matches_layout(committed, e.build()) == []


def test_a_lef_pin_moved_off_its_shape_is_caught():
    e = catalog.entry("cml_lat_tail")
    text = e.lef("cml_lat_tail")
    block = re.search(r"PIN CK\n.*?END CK\n", text, re.S).group(0)
    moved = block.replace("RECT ", "RECT 0.480 0.000 0.680 0.720 ;\n        #", 1)
    problems = views.lef_matches_layout(text.replace(block, moved), e.build())
    assert problems and problems[0].startswith("pin CK")


@pytest.mark.parametrize("variant", ["tail", "pseudo"])
def test_pairs_are_matched(variant):
    routing, _ = cml.div2_routing(cml.CELLS[f"cml_lat_{variant}"]())
    for pair in routing.pairs:
        assert abs(routing.mismatch_um(pair)) <= rule("V2.a") + rule("V2.b"), routing.report()
        assert routing.nets[pair[0]].vias == routing.nets[pair[1]].vias, routing.report()
