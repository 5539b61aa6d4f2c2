"""The harness can fail: damaged copies of the gallery are reported, and exactly for what was damaged."""
import re

import pytest

from knip import catalog, damage, drc, layout, lvs, netlist, primitives as prim
from knip.layout import port
from knip.rules import rule

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_harness_faults")



@pytest.fixture(scope="module")
def clean_gds(build_dir):
    e = catalog.entry("primitives")
    path = build_dir / "primitives.gds"
    layout.write_gds(e.build(), path)
    return path


def _nmos_cell_name(w, l, ng):
    return prim.sg13_lv_nmos(w_um=w, l_um=l, ng=ng).name


def test_metal1_gap_below_m1b_is_reported_as_m1b(clean_gds, build_dir):
    # a legal-size Metal1 island just under M1.b from the gate strap of the w=1 um nmos cell
    cell = prim.sg13_lv_nmos(w_um=1.0, l_um=0.13)
    g = port(cell, "G").rect
    gap = round(rule("M1.b") - 0.02, 3)
    bad = damage.add_rect(clean_gds, build_dir / "m1b.gds", cell.name, "Metal1",
                          g.x1 + gap, g.y0, g.x1 + gap + 0.3, g.y0 + 0.4)
    result = drc.run_drc(bad, "primitives", build_dir / "drc_m1b")
    assert result.counts() == {"M1.b": 1}, result.summary()


def test_gate_below_gat_a_is_reported_as_gat_a(clean_gds, build_dir):
    bad = damage.narrow_shape(clean_gds, build_dir / "gata.gds", _nmos_cell_name(1.0, 0.13, 1), "GatPoly", 0.13, 0.01)
    result = drc.run_drc(bad, "primitives", build_dir / "drc_gata")
    assert set(result.counts()) == {"Gat.a", "Gat.a1"}, result.summary()


def _gallery_nets() -> set[str]:
    """Every net of the gallery (all are ports of its hand-written netlist: n*, p*, r*, q* and sub)."""
    return {n.lower() for n in netlist.subckt_ports(catalog.entry("primitives").schematic.read_text(), "primitives")}


def _nets_named(problems: list[str]) -> set[str]:
    """The gallery nets a mismatch summary names, matched as whole words (n1_d is not n11_d)."""
    words = set(re.findall(r"[\w$]+", "\n".join(problems).lower()))
    return words & _gallery_nets()


def test_only_gate_contact_removed_is_an_lvs_mismatch_on_that_gate(clean_gds, build_dir):
    cell = prim.sg13_lv_nmos(w_um=0.15, l_um=0.13)
    g = port(cell, "G").rect
    bad = damage.remove_shapes(clean_gds, build_dir / "nocont.gds", cell.name, "Cont", (g.x0, g.y0, g.x1, g.y1))
    schematic = catalog.entry("primitives").schematic
    result = lvs.run_lvs(bad, "primitives", schematic, build_dir / "lvs_nocont")
    assert not result.match
    assert len(_gallery_nets()) > 100          # the whole gallery is ruled out below, not an empty set
    assert _nets_named(result.problems) == {"n0_g"}, result.summary()
    # nor an unnamed layout net ($12): the cut gate must be the only thing reported
    assert not re.search(r"\$\d", "\n".join(result.problems)), result.summary()


def test_swapped_labels_are_an_lvs_mismatch_on_those_nets(clean_gds, build_dir):
    bad = damage.swap_labels(clean_gds, build_dir / "swap.gds", "primitives", "n4_g", "n4_d")
    result = lvs.run_lvs(bad, "primitives", catalog.entry("primitives").schematic, build_dir / "lvs_swap")
    assert not result.match
    assert _nets_named(result.problems) == {"n4_g", "n4_d"}, result.summary()
    # each label is reported on the net that carries the other one, and nothing else is reported
    pairs = {(m.group(1).lower(), m.group(2).lower()) for p in result.problems
             if (m := re.fullmatch(r"primitives: layout net (\S+) is schematic net (\S+) \(labels misplaced\)", p))}
    assert pairs == {("n4_g", "n4_d"), ("n4_d", "n4_g")}, result.summary()
    assert len(pairs) == len(result.problems), result.summary()


def test_undamaged_copy_passes(clean_gds, build_dir):
    result = lvs.run_lvs(clean_gds, "primitives", catalog.entry("primitives").schematic, build_dir / "lvs_clean")
    assert result.match, result.summary()


def test_damage_that_finds_nothing_raises(clean_gds, build_dir):
    with pytest.raises(damage.NothingToDamage):
        damage.swap_labels(clean_gds, build_dir / "x.gds", "primitives", "n4_g", "no_such_net")
