"""Any two cells of the differential template abut: every slice (CML, ECL, bias) and every block of
slices (the dividers, their channel above), each pair of them with each pair of their edges facing, in
one row and in a row flipped about the shared VSS rail, is kit-DRC clean (template.abutment_array)."""
import pytest

from knip import catalog, drc, layout, template

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_slice_array")

EXPECTED = {"bias_vb", "bias_ecl", "cml_lat_tail", "cml_lat_pseudo", "ecl_lat",
            "cml_div2_tail", "cml_div2_pseudo", "ecl_div2"}


def test_every_cell_of_the_template_abuts_every_other(build_dir):
    cells = [c for c in (catalog.entry(n).build() for n in catalog.names()) if template.on_template(c)]
    names = {c.name for c in cells}
    assert names == EXPECTED, names
    top = template.abutment_array(cells)
    placed = [r.cell.name for r in top.references]
    # each pair (A = B included) once per row, five cells per pair, two rows
    assert len(placed) == 2 * 5 * len(cells) * (len(cells) + 1) // 2
    gds = build_dir / "slice_array.gds"
    layout.write_gds(top, gds)
    result = drc.run_drc(gds, "slice_array", build_dir / "drc")
    assert result.clean, result.summary()


def test_a_seam_that_breaks_a_rule_is_caught(build_dir):
    """The same check can fail: two latches overlapped by 0.5 um put their edge devices too close."""
    import gdstk
    from knip.layout import Placement, place
    latch = catalog.entry("cml_lat_tail").build()
    w = template._boundary_or_none(latch)[2]
    top = gdstk.Cell("overlap")
    for x in (0.0, round(w - 0.5, 6)):
        place(top, latch, Placement(x, 0.0))
    gds = build_dir / "overlap.gds"
    layout.write_gds(top, gds)
    result = drc.run_drc(gds, "overlap", build_dir / "drc_overlap")
    assert not result.clean
