"""The extracted ecl_div2 keeps its npn13G2 right: in Magic's netlists (the simulation netlists, after
knip.extract's repair) and in the kit LVS extraction, every npn has the drawn Nx, we and le and an
emitter on a real net; Magic's raw output shows the faults the repair corrects."""
import re

import pytest

from knip import catalog, extract, layout, lvs, netlist
from knip.cells import ecl

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_extract")

N_NPN = 14      # seven per latch


@pytest.fixture(scope="module")
def magic(build_dir):
    e = catalog.entry("ecl_div2")
    gds = build_dir / "ecl_div2.gds"
    layout.write_gds(e.build(), gds)
    return gds, extract.magic(gds, "ecl_div2", build_dir / "magic")


def _npns(text):
    return [d for d in netlist.devices(text) if d["model"] == "npn13g2"]


@pytest.mark.parametrize("kind", ["lvs", "c", "rc"])
def test_magic_npn_parameters(magic, kind):
    text = magic[1][kind].read_text()
    npns = _npns(text)
    assert len(npns) == N_NPN
    for d in npns:
        assert int(d["params"]["nx"]) == ecl.SIZES.nx, d
        assert netlist.si_value(d["params"]["we"]) == pytest.approx(0.07e-6), d
        assert netlist.si_value(d["params"]["le"]) == pytest.approx(0.9e-6), d


@pytest.mark.parametrize("kind", ["c", "rc"])
def test_every_emitter_is_on_a_net_with_other_devices(magic, kind):
    """An emitter left on a node nothing else touches would simulate a dead tail (a fault once seen in R+C)."""
    text = magic[1][kind].read_text()
    terminals = [n for d in netlist.devices(text) for n in d["nodes"]]
    for d in _npns(text):
        e = d["nodes"][2]
        assert terminals.count(e) >= 2 or re.search(rf"^R\S* .*\b{re.escape(e)}\b", text, re.M), d


def test_raw_magic_output_has_the_faults_the_repair_corrects(magic):
    raw = _npns(magic[1]["rc"].with_name("ecl_div2_rc_raw.spice").read_text())
    assert len(raw) == N_NPN
    assert all("nx" not in d["params"] and netlist.si_value(d["params"]["we"]) == pytest.approx(0.9e-6) for d in raw)


def test_kit_lvs_extraction_has_the_same_npns(magic, build_dir):
    gds, _ = magic
    schematic = build_dir / "ecl_div2_schematic.spice"
    schematic.write_text(catalog.entry("ecl_div2").netlist())
    result = lvs.run_lvs(gds, "ecl_div2", schematic, build_dir / "lvs")
    assert result.match, result.summary()
    text = result.extracted.read_text()
    npns = _npns(text)          # the kit LVS keeps the latch as a subcircuit, placed twice
    assert len(npns) == N_NPN // 2 and {d["params"]["nx"] for d in npns} == {str(ecl.SIZES.nx)}
    assert len(re.findall(r"^X\S* .*\becl_lat\b", text, re.M | re.I)) == 2
