"""Any two slices abut: every slice cell of the library (CML, ECL, bias), as drawn and mirrored, next to
each other in one row and in a row flipped about the shared VSS rail, is kit-DRC clean."""
from knip import catalog, drc, layout, template


def test_every_slice_abuts_every_other(build_dir):
    slices = [e.build() for e in map(catalog.entry, catalog.names()) if template.is_slice(e.build())]
    names = sorted(c.name for c in slices)
    assert {"cml_lat_tail", "cml_lat_pseudo", "bias_vb"} <= set(names), names
    top = template.abutment_array(slices)
    gds = build_dir / "slice_array.gds"
    layout.write_gds(top, gds)
    result = drc.run_drc(gds, "slice_array", build_dir / "drc")
    assert result.clean, result.summary()
