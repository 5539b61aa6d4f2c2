"""Primitive generators: bad parameters are refused by name, good ones give on-grid, ported cells."""
import pytest

from knip import layout, primitives as prim
from knip.rules import layer, rule


@pytest.mark.parametrize("call, message", [
    (lambda: prim.sg13_lv_nmos(w_um=0.1, l_um=0.13), r"below Act\.a"),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.12), r"below Gat\.a1"),
    (lambda: prim.sg13_lv_pmos(w_um=1.0, l_um=0.1), r"below Gat\.a2"),
    (lambda: prim.sg13_lv_nmos(w_um=0.2, l_um=0.13, ng=2), r"below Act\.a x ng"),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.131), r"off the 0\.005 um grid"),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.13, ng=3), r"w/ng = 1\.0/3"),
    (lambda: prim.sg13_lv_nmos(w_um=1.0, l_um=0.13, ng=0), r"positive integer"),
    (lambda: prim.rppd(w_um=0.4, l_um=2.0), r"below Rppd\.a"),
    (lambda: prim.rppd(w_um=0.5, l_um=0.4), r"below Rppd\.e"),
    (lambda: prim.npn13G2(nx=0), r"outside the kit's range 1\.\.10"),
    (lambda: prim.npn13G2(nx=11), r"outside the kit's range 1\.\.10"),
    (lambda: prim.ptap1(w_um=0.25, l_um=1.0), r"below Cnt\.a \+ 2 Cnt\.c"),
    (lambda: prim.ptap1(w_um=0.3, l_um=0.3), r"below Act\.d"),
])
def test_bad_parameters_name_the_rule(call, message):
    with pytest.raises(ValueError, match=message):
        call()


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
