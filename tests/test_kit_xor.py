"""No cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 against every kit
standard cell finds a difference for each of our cells in each orientation; a kit cell itself is found
equal, also when it is mirrored before the comparison."""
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


@pytest.mark.parametrize("mirror", ["x_reflection", "half_turn_mirror"])
def test_a_mirrored_kit_cell_is_found_too(mirror):
    """A kit cell placed flipped (about the x axis, or left to right) inside a cell of another name."""
    import math
    gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    lib = gdstk.read_gds(str(gds))
    nand = next(c for c in lib.cells if c.name == "sg13g2_nand2_1")
    ref = (gdstk.Reference(nand, (0, 0), x_reflection=True) if mirror == "x_reflection"
           else gdstk.Reference(nand, (0, 0), rotation=math.pi, x_reflection=True))
    disguised = gdstk.Cell("not_a_kit_cell").add(ref)
    assert "sg13g2_nand2_1" in xor.equal_kit_cells(disguised)
