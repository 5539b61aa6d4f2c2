"""ecl_lat and ecl_div2: kit DRC zero errors, LVS match against the hand-written schematics (Nx, we and
le included), a swapped pin pair fails LVS, block LEF equal to the regenerated one and on the pins,
channel pairs length-matched."""
import pytest

from knip import catalog, damage, drc, layout, lvs, views
from knip.cells import cml, ecl
from knip.rules import rule

CELLS = ["ecl_lat", "ecl_div2"]


def _built(name, build_dir):
    e = catalog.entry(name)
    gds = build_dir / f"{name}.gds"
    layout.write_gds(e.build(), gds)
    netlist = build_dir / f"{name}_schematic.spice"
    netlist.write_text(e.netlist())
    return gds, netlist


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean(name, build_dir):
    gds, _ = _built(name, build_dir)
    result = drc.run_drc(gds, name, build_dir / f"drc_{name}")
    assert result.clean, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches(name, build_dir):
    gds, netlist = _built(name, build_dir)
    result = lvs.run_lvs(gds, name, netlist, build_dir / f"lvs_{name}")
    assert result.match, result.summary()


def test_swapped_data_and_clock_pins_fail_lvs(build_dir):
    gds, netlist = _built("ecl_lat", build_dir)
    bad = damage.swap_labels(gds, build_dir / "ecl_lat_swapped.gds", "ecl_lat", "D", "CK")
    result = lvs.run_lvs(bad, "ecl_lat", netlist, build_dir / "lvs_swapped")
    assert not result.match


def test_schematic_npn_parameters_are_the_drawn_ones():
    from knip.netlist import devices
    npns = [d for d in devices(catalog.entry("ecl_lat").schematic.read_text()) if d["model"] == "npn13g2"]
    assert len(npns) == 7
    assert {(d["params"]["nx"], d["params"]["we"], d["params"]["le"]) for d in npns} == {(str(ecl.SIZES.nx), "0.07u", "0.9u")}


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_current_and_on_the_pins(name):
    e = catalog.entry(name)
    committed = (catalog.cell_dir(name) / f"{name}.lef").read_text()
    assert committed == e.lef(name), "LEF out of date: python -m knip views"
    assert views.lef_matches_layout(committed, e.build()) == []


def test_pairs_are_matched():
    routing = cml.div2_routing(ecl.ecl_lat())
    for pair in routing.pairs:
        assert abs(routing.mismatch_um(pair)) <= rule("V2.a") + rule("V2.b"), routing.report()
        assert routing.nets[pair[0]].vias == routing.nets[pair[1]].vias, routing.report()
