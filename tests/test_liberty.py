"""Our Liberty: OpenSTA reads it with the kit's and times a netlist that uses the cells; one arc per
cell and corner re-simulated from the extracted netlist, between table points, lies within 10 % of
the table's interpolation; a Liberty with that delay table halved is caught by the same check."""
import re
import subprocess

import pytest

from knip import kit, liberty

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_liberty")


TOLERANCE = 0.10
CELLS = ["tspc_dff", "tspc_div2"]

NETLIST = """module knip_sta (clk, d, q1, q2, t);
  input clk, d; output q1, q2, t;
  wire a, b, qb, tb;
  sg13g2_dfrbpq_1 u0 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(a));
  tspc_dff u1 (.CLK(clk), .D(a), .Q(b), .QB(qb));
  sg13g2_inv_1 u2 (.A(b), .Y(q1));
  tspc_div2 u3 (.CLK(clk), .Q(t), .QB(tb));
  sg13g2_dfrbpq_1 u4 (.CLK(clk), .D(tb), .RESET_B(1'b1), .Q(q2));
endmodule
"""

STA = """read_liberty {kit_lib}
read_liberty {dff_lib}
read_liberty {div_lib}
read_verilog {netlist}
link_design knip_sta
create_clock -name clk -period 1.0 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports d]
set_output_delay 0.1 -clock clk [all_outputs]
report_checks -through [get_pins u1/Q] -path_delay max -digits 4
report_checks -from [get_pins u3/CLK] -to [get_pins u4/D] -path_delay max -digits 4
report_checks -to [get_pins u1/D] -path_delay min -digits 4
"""


@pytest.mark.parametrize("suffix, kit_lib", [("", "sg13g2_stdcell_typ_1p20V_25C.lib"), ("_slow", "sg13g2_stdcell_slow_1p08V_125C.lib")])
def test_opensta_times_a_netlist_with_our_cells(build_dir, suffix, kit_lib):
    netlist = build_dir / "knip_sta.v"
    netlist.write_text(NETLIST)
    script = build_dir / f"sta{suffix}.tcl"
    script.write_text(STA.format(kit_lib=kit.kit_file("libs.ref", "sg13g2_stdcell", "lib", kit_lib),
                                 dff_lib=liberty.lib_path("tspc_dff", suffix),
                                 div_lib=liberty.lib_path("tspc_div2", suffix), netlist=netlist))
    out = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert "Error" not in text and "Warning" not in text, text
    # the CLK->Q/QB arcs of both cells are in the reported paths with delays from their tables
    for inst, cell, pin in (("u1", "tspc_dff", "Q"), ("u3", "tspc_div2", "QB")):
        m = re.search(rf"^\s*([0-9.]+)\s+[0-9.]+\s+[\^v]\s+{inst}/{pin} \({cell}\)", text, re.M)
        assert m, text
        lib = liberty.lib_path(cell, suffix).read_text()
        table = liberty.read_table(lib, cell, pin, "cell_rise")
        other = liberty.read_table(lib, cell, pin, "cell_fall")
        lo, hi = min(table.min(), other.min()), max(table.max(), other.max())
        assert lo <= float(m.group(1)) <= hi, (cell, m.group(1), lo, hi)
    assert "slack (MET)" in text or "slack (VIOLATED)" in text
    assert re.search(r"hold_rising|library hold time", text), text


# Between grid points, where the table has to be interpolated (as OpenSTA does): a fresh simulation there
# is not the run that made any table entry, so a bench error or a stale table shows.
OFF_GRID = (0.06, 0.003)    # CLK slew ns, load pF


def arc_error(lib_text: str, cell: str, measured_ns: float) -> float:
    return abs(liberty.interpolate(lib_text, cell, "Q", "cell_rise", *OFF_GRID) / measured_ns - 1)


@pytest.fixture(scope="module")
def resimulated(build_dir):
    """CLK->Q rise at OFF_GRID from a fresh extraction of each cell, at both corners."""
    out = {}
    for cell in CELLS:
        dut = liberty.extracted(cell, build_dir / cell / "magic")
        for suffix, pvt in liberty.CORNERS.items():
            point = liberty.arc_point(dut, pvt, *OFF_GRID, "Q", build_dir / cell)
            out[(cell, suffix)] = point.delay_ns[("Q", "rise")]
    return out


@pytest.mark.parametrize("suffix", liberty.CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_table_arc_matches_resimulation(resimulated, cell, suffix):
    lib = liberty.lib_path(cell, suffix).read_text()
    assert arc_error(lib, cell, resimulated[(cell, suffix)]) <= TOLERANCE


@pytest.mark.parametrize("cell", CELLS)
def test_halved_delay_is_caught(resimulated, cell):
    lib = liberty.lib_path(cell, "").read_text()
    table = liberty.read_table(lib, cell, "Q", "cell_rise")
    rows = lambda t: ", \\\n            ".join('"' + ", ".join(f"{v:.5f}" for v in r) + '"' for r in t)
    bad = lib.replace(rows(table), rows(table / 2), 1)
    assert bad != lib
    assert arc_error(bad, cell, resimulated[(cell, "")]) > TOLERANCE


def test_interpolation_is_refused_outside_the_grid():
    lib = liberty.lib_path("tspc_dff", "").read_text()
    with pytest.raises(ValueError, match="outside the table grid"):
        liberty.interpolate(lib, "tspc_dff", "Q", "cell_rise", 1.0, 0.003)


@pytest.mark.parametrize("suffix", liberty.CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_every_named_table_is_in_the_library(cell, suffix):
    """Delay and transition of both outputs, setup and hold of D, pin capacitance, internal and leakage
    power and a min clock period, each with values (not just a header)."""
    lib = liberty.lib_path(cell, suffix).read_text()
    for pin in ("Q", "QB"):
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert (liberty.read_table(lib, cell, pin, table) > 0).all(), (pin, table)
    assert (liberty.read_table(lib, cell, "Q", "rise_power") != 0).any()
    body = lib[lib.index(f"cell ({cell})"):]
    leak = re.search(r"cell_leakage_power : ([0-9.eE+-]+);", body)
    period = re.search(r"min_period : ([0-9.eE+-]+);", body)
    assert leak and float(leak.group(1)) > 0 and period and float(period.group(1)) > 0
    inputs = ["CLK", "D"] if cell == "tspc_dff" else ["CLK"]
    for pin in inputs:
        cap = re.search(rf"pin \({pin}\) \{{.*?capacitance : ([0-9.eE+-]+);", body, re.S)
        assert cap and float(cap.group(1)) > 0, pin
    assert "internal_power" in body[body.index("pin (CLK)"):body.index("pin (Q)")]
    if cell == "tspc_dff":
        d_pin = body[body.index("pin (D)"):body.index("pin (Q)")]
        assert "timing_type : setup_rising;" in d_pin and "timing_type : hold_rising;" in d_pin
        for kind in ("rise_constraint", "fall_constraint"):
            assert d_pin.count(f"{kind} (constraint_2x2)") == 2
