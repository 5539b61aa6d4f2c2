"""No cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 against every kit
standard cell finds a difference for each of our cells; a kit cell itself is found equal."""
import gdstk
import pytest

from knip import catalog, kit, xor


@pytest.mark.parametrize("name", [n for n in catalog.names() if n != "primitives"])
def test_no_cell_of_ours_equals_a_kit_cell(name):
    assert xor.equal_kit_cells(catalog.entry(name).build()) == []


def test_the_xor_does_find_a_kit_cell():
    gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    inv = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == "sg13g2_inv_1")
    assert xor.equal_kit_cells(inv) == ["sg13g2_inv_1"]
