"""tspc_dff and tspc_div2: kit DRC clean, LVS against the hand-written schematics, a damaged copy
fails, the committed LEF is the one the layout gives and sits on its pins, row-cell conventions."""
import re

import gdstk
import pytest

from knip import catalog, damage, drc, layout, lvs, rowcell, views
from knip.cells import tspc
from knip.netlist import subckt_ports

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_tspc")


CELLS = ["tspc_dff", "tspc_div2"]
DFRBP_AREA_UM2 = 52.6176   # the kit's sg13g2_dfrbp_1 (.lib area), the rival to beat


@pytest.fixture(scope="module")
def gds(build_dir):
    paths = {}
    for name in CELLS:
        e = catalog.entry(name)
        layout.write_gds(e.build(), e.gds)
        paths[name] = e.gds
    return paths


@pytest.mark.parametrize("name", CELLS)
def test_top_cell_and_drc(gds, build_dir, name):
    assert [c.name for c in gdstk.read_gds(str(gds[name])).top_level()] == [name]
    result = drc.run_drc(gds[name], name, build_dir / f"drc_{name}")
    assert result.clean, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_schematic(gds, build_dir, name):
    result = lvs.run_lvs(gds[name], name, catalog.entry(name).schematic, build_dir / f"lvs_{name}")
    assert result.match, result.summary()


def test_swapped_d_and_clk_fail_lvs(gds, build_dir):
    bad = damage.swap_labels(gds["tspc_dff"], build_dir / "swap.gds", "tspc_dff", "D", "CLK")
    result = lvs.run_lvs(bad, "tspc_dff", catalog.entry("tspc_dff").schematic, build_dir / "lvs_swap")
    assert not result.match
    text = "\n".join(result.problems)
    assert "CLK" in text or "D" in text, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_regenerated_and_on_the_pins(name):
    committed = (catalog.cell_dir(name) / f"{name}.lef").read_text()
    assert committed == tspc.lef_text(name)
    assert views.lef_matches_layout(committed, catalog.entry(name).build()) == []
    assert "CLASS CORE ;" in committed and "SITE CoreSite ;" in committed


@pytest.mark.parametrize("name", CELLS)
def test_row_cell_conventions(name):
    cell = catalog.entry(name).build()
    t = rowcell.template()
    x0, y0, x1, y1 = views.boundary(cell)
    width = x1 - x0
    assert (x0, y0, y1) == (0, 0, t.height_um)
    assert abs(round(width / t.site_w_um) * t.site_w_um - width) < 1e-6
    assert width * t.height_um < DFRBP_AREA_UM2
    pins = views.pin_shapes(cell)
    assert ("Metal1", (0, t.vdd_rail.y0, width, t.vdd_rail.y1)) in pins["VDD"]
    assert ("Metal1", (0, t.vss_rail.y0, width, t.vss_rail.y1)) in pins["VSS"]
    assert set(pins) == set(subckt_ports(catalog.entry(name).schematic.read_text(), name))
    assert all(any(m == "Metal1" for m, _ in shapes) for shapes in pins.values())


@pytest.mark.parametrize("name", CELLS)
def test_no_kit_cell_is_geometrically_equal(name):
    ours = catalog.entry(name).build().copy(name + "_cmp").flatten()
    mine = sorted((p.layer, p.datatype, tuple(map(tuple, p.bounding_box()))) for p in ours.polygons)
    for kit_cell in rowcell.kit_library().values():
        theirs = sorted((p.layer, p.datatype, tuple(map(tuple, p.bounding_box()))) for p in kit_cell.polygons)
        assert mine != theirs, kit_cell.name


TESTBENCH = """`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0;
  wire q, qb, t, tb_;
  tspc_dff u_dff (.CLK(clk), .D(d), .Q(q), .QB(qb));
  tspc_div2 u_div (.CLK(clk), .Q(t), .QB(tb_));
  always #2 clk = ~clk;
  integer errors = 0, toggles = 0;
  reg last_t = 0;
  initial begin
    #1 d = 1; #4 if (q !== 1 || qb !== 0) errors = errors + 1;
    d = 0; #4 if (q !== 0 || qb !== 1) errors = errors + 1;
    #20 $display("errors=%0d toggles=%0d", errors, toggles); $finish;
  end
  always @(t) if ($time > 0) toggles = toggles + 1;
endmodule
"""


def test_verilog_models_follow_the_liberty_and_simulate(build_dir):
    import subprocess
    from knip import kit, liberty
    sources = []
    for name in CELLS:
        committed = (catalog.cell_dir(name) / f"{name}.v").read_text()
        assert committed == liberty.verilog_text(name, liberty.lib_path(name, "").read_text())
        assert "specify" in committed
        sources.append(str(catalog.cell_dir(name) / f"{name}.v"))
    tb = build_dir / "tb.v"
    tb.write_text(TESTBENCH)
    exe = build_dir / "tb.vvp"
    subprocess.run([kit.tool("iverilog"), "-o", str(exe), str(tb), *sources], check=True)
    out = subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout
    m = re.search(r"errors=(\d+) toggles=(\d+)", out)
    assert m and m.group(1) == "0" and int(m.group(2)) >= 5, out
