"""Primitive generators: bad parameters are refused by name, good ones give on-grid, ported cells."""
import re

import pytest

from knip import layout, primitives as prim
from knip.rules import layer, pcell, rule


# Each case: the call, a pattern that must hold the offending value next to the rule it breaks, and the
# limits the message must quote. The limits are read from the kit tables (knip.rules), never retyped.
@pytest.mark.parametrize("call, message, limits", [
    (lambda: prim.sg13_lv_nmos(w_um=0.1, l_um=0.13), r"w = 0\.1 um is below Act\.a", lambda: [rule("Act.a")]),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.12), r"l = 0\.12 um is below Gat\.a1", lambda: [rule("Gat.a1")]),
    (lambda: prim.sg13_lv_pmos(w_um=1.0, l_um=0.1), r"l = 0\.1 um is below Gat\.a2", lambda: [rule("Gat.a2")]),
    (lambda: prim.sg13_lv_nmos(w_um=0.2, l_um=0.13, ng=2), r"w = 0\.2 um is below Act\.a x ng",
     lambda: [rule("Act.a"), 2 * rule("Act.a")]),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.131), r"l = 0\.131 um is off the \S+ um grid", lambda: [rule("grid")]),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.13, ng=3), r"w/ng = 1\.0/3 = 0\.333333 um is off the \S+ um grid",
     lambda: [rule("grid")]),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.13, ng=0), r"ng = 0: .*positive integer", lambda: []),
    (lambda: prim.rppd(w_um=0.4, l_um=2.0), r"w = 0\.4 um is below Rppd\.a", lambda: [rule("Rppd.a")]),
    (lambda: prim.rppd(w_um=0.5, l_um=0.4), r"l = 0\.4 um is below Rppd\.e", lambda: [rule("Rppd.e")]),
    (lambda: prim.npn13G2(nx=0), r"nx = 0 is outside the kit's range",
     lambda: [pcell("npn13G2_minNX"), pcell("npn13G2_maxNX")]),
    (lambda: prim.npn13G2(nx=11), r"nx = 11 is outside the kit's range",
     lambda: [pcell("npn13G2_minNX"), pcell("npn13G2_maxNX")]),
    (lambda: prim.ptap1(w_um=0.25, l_um=1.0), r"ptap1 w = 0\.25 um is below Cnt\.a \+ 2 Cnt\.c",
     lambda: [rule("Cnt.a") + 2 * rule("Cnt.c")]),
    (lambda: prim.ptap1(w_um=0.3, l_um=0.3), r"ptap1 0\.3 x 0\.3 um: Activ area 0\.09\d* um2 is below Act\.d",
     lambda: [rule("Act.d")]),
])
def test_bad_parameters_name_the_rule(call, message, limits):
    with pytest.raises(ValueError) as err:
        call()
    text = str(err.value)
    assert re.search(message, text), text
    # the numbers quoted in the message, so that a limit printed as "0.3" or "0.30" both count
    quoted = [float(n) for n in re.findall(r"(?<!\w)\d+(?:\.\d+)?", text)]
    for limit in limits():
        assert any(abs(q - limit) < 1e-9 for q in quoted), f"limit {limit} not quoted in: {text}"


def _all_cells():
    yield prim.sg13_lv_nmos(w_um=0.15, l_um=0.13)
    yield prim.sg13_lv_nmos(w_um=10.0, l_um=1.0, ng=4)
    yield prim.sg13_lv_pmos(w_um=0.6, l_um=0.13, ng=4)
    yield prim.rppd(w_um=1.0, l_um=5.0)
    yield prim.npn13G2(nx=3)
    yield prim.ntap1()
    yield prim.ptap1()


@pytest.mark.parametrize("cell", list(_all_cells()), ids=lambda c: c.name)
def test_every_vertex_is_on_grid(cell):
    g = rule("grid")
    for poly in cell.polygons:
        for x, y in poly.points:
            assert abs(round(x / g) * g - x) < 1e-7 and abs(round(y / g) * g - y) < 1e-7, (cell.name, x, y)


def test_terminals_are_ported():
    assert set(layout.ports(prim.sg13_lv_nmos(w_um=4.0, l_um=0.13, ng=4))) == {"S", "D", "G"}
    assert layout.port(prim.sg13_lv_nmos(w_um=4.0, l_um=0.13, ng=4), "D").layer == "Metal2"
    assert layout.port(prim.sg13_lv_nmos(w_um=2.0, l_um=0.13, ng=2), "D").layer == "Metal1"
    assert set(layout.ports(prim.rppd(w_um=0.5, l_um=1.0))) == {"PLUS", "MINUS"}
    assert set(layout.ports(prim.npn13G2(nx=2))) == {"C", "B", "E"}


def test_npn_emitters_are_unrotated_and_counted():
    for nx in (1, 2, 4, 8):
        cell = prim.npn13G2(nx=nx)
        windows = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer("EmWind")]
        assert len(windows) == nx
        for (x0, y0), (x1, y1) in windows:
            assert round(x1 - x0, 4) == 0.07 and round(y1 - y0, 4) == rule("npn13G2.a")


def test_mos_fingers_joined_by_one_poly():
    import klayout.db as kdb
    cell = prim.sg13_lv_nmos(w_um=4.0, l_um=0.5, ng=4)
    region = kdb.Region()
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer("GatPoly"):
            region.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in p.points]))
    assert region.merged().count() == 1
