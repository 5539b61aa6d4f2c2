"""The TSPC row cells between kit cells, in rows flipped about their shared rails and mirrored left
to right, are kit-DRC clean; a lone cell is too (it carries its own taps: LU.b)."""
from knip import catalog, drc, layout, rowcell

ROWS = [
    ["sg13g2_inv_1", "tspc_dff", "sg13g2_dfrbp_1", "tspc_div2", "sg13g2_inv_1", "tspc_dff:flip", "sg13g2_nand2_1"],
    ["sg13g2_dfrbp_1", "tspc_div2", "tspc_dff", "sg13g2_inv_1", "tspc_div2:flip", "sg13g2_nor2_1", "tspc_dff"],
    ["tspc_div2", "sg13g2_inv_1", "tspc_dff", "sg13g2_dfrbp_1", "tspc_dff", "tspc_div2"],
]


def test_array_with_kit_cells_is_drc_clean(build_dir):
    ours = {n: catalog.entry(n).build() for n in ("tspc_dff", "tspc_div2")}
    top = rowcell.abutment_array("tspc_abut", ROWS, ours)
    gds = build_dir / "tspc_abut.gds"
    layout.write_gds(top, gds)
    names = {r.cell.name for r in top.references}
    assert {"tspc_dff", "tspc_div2", "sg13g2_inv_1", "sg13g2_dfrbp_1"} <= names
    result = drc.run_drc(gds, "tspc_abut", build_dir / "drc")
    assert result.clean, result.summary()
