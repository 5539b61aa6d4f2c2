"""ECL slices abut: ecl_lat and bias_ecl next to the CML slices and to themselves, as drawn and mirrored
left to right, in one row and in a row flipped about the shared VSS rail (template.abutment_array), are
kit-DRC clean: the npn rings and TRANS rules (npnG2.*) and the template's keep-out hold across the seams."""
import pytest

from knip import catalog, drc, layout, template

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_abut")

SLICES = ["ecl_lat", "cml_lat_tail", "bias_ecl", "cml_lat_pseudo", "bias_vb", "ecl_lat"]


def test_ecl_and_cml_slices_abut(build_dir):
    cells = {n: catalog.entry(n).build() for n in set(SLICES)}
    assert all(template.is_slice(c) for c in cells.values())
    top = template.abutment_array([cells[n] for n in SLICES], "ecl_abut")
    gds = build_dir / "ecl_abut.gds"
    layout.write_gds(top, gds)
    placed = [r.cell.name for r in top.references]
    assert placed.count("ecl_lat") >= 8 and "cml_lat_tail" in placed
    result = drc.run_drc(gds, "ecl_abut", build_dir / "drc")
    assert result.clean, result.summary()
