"""ecl_lat and ecl_div2: kit DRC zero errors, LVS match against the hand-written schematics (Nx, we and
le included), a swapped pin pair fails LVS, block LEF equal to the regenerated one and on the pins,
channel pairs length-matched."""
import pytest

from knip import catalog, damage, drc, layout, lvs, views
from knip.cells import cml, ecl
from knip.rules import rule

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_cells")

CELLS = ["ecl_lat", "ecl_div2"]


def _built(name, build_dir):
    e = catalog.entry(name)
    gds = build_dir / f"{name}.gds"
    layout.write_gds(e.build(), gds)
    netlist = build_dir / f"{name}_schematic.spice"
    netlist.write_text(e.netlist())
    return gds, netlist


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean(name, build_dir):
    gds, _ = _built(name, build_dir)
    result = drc.run_drc(gds, name, build_dir / f"drc_{name}")
    assert result.clean, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches(name, build_dir):
    gds, netlist = _built(name, build_dir)
    result = lvs.run_lvs(gds, name, netlist, build_dir / f"lvs_{name}")
    assert result.match, result.summary()


def test_swapped_data_and_clock_pins_fail_lvs(build_dir):
    gds, netlist = _built("ecl_lat", build_dir)
    bad = damage.swap_labels(gds, build_dir / "ecl_lat_swapped.gds", "ecl_lat", "D", "CK")
    result = lvs.run_lvs(bad, "ecl_lat", netlist, build_dir / "lvs_swapped")
    assert not result.match


def test_schematic_npn_parameters_are_the_drawn_ones():
    from knip.netlist import devices
    npns = [d for d in devices(catalog.entry("ecl_lat").schematic.read_text()) if d["model"] == "npn13g2"]
    assert len(npns) == 7
    assert {(d["params"]["nx"], d["params"]["we"], d["params"]["le"]) for d in npns} == {(str(ecl.SIZES.nx), "0.07u", "0.9u")}


@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_current_and_on_the_pins(name):
    e = catalog.entry(name)
    committed = (catalog.cell_dir(name) / f"{name}.lef").read_text()
    assert committed == e.lef(name), "LEF out of date: python -m knip views"
    assert views.lef_matches_layout(committed, e.build()) == []


def test_pairs_are_matched():
    routing, _ = cml.div2_routing(ecl.ecl_lat())
    for pair in routing.pairs:
        assert abs(routing.mismatch_um(pair)) <= rule("V2.a") + rule("V2.b"), routing.report()
        assert routing.nets[pair[0]].vias == routing.nets[pair[1]].vias, routing.report()


TESTBENCH = """`timescale 1ps/1fs
module tb;
  reg ck = 0, d = 0;
  wire q, qb, lq, lqb;
  supply1 vdd;
  supply0 vss;
  ecl_div2 u_div (.CK(ck), .CKB(~ck), .Q(q), .QB(qb), .VB(vdd), .VDD(vdd), .VSS(vss));
  ecl_lat u_lat (.CK(ck), .CKB(~ck), .D(d), .DB(~d), .Q(lq), .QB(lqb), .VB(vdd), .VDD(vdd), .VSS(vss));
  always #50 ck = ~ck;
  integer errors = 0, toggles = 0;
  always @(q) if ($time > 0) toggles = toggles + 1;
  initial begin
    #75 d = 1; #20 if (lq !== 1 || lqb !== 0) errors = errors + 1;   // transparent: follows D
    #10 d = 0; #35 if (lq !== 1) errors = errors + 1;                 // opaque: holds
    #1000 $display("errors=%0d toggles=%0d", errors, toggles); $finish;
  end
endmodule
"""


def test_verilog_models_simulate(build_dir):
    import re
    import subprocess
    from knip import kit
    sources = [str(catalog.cell_dir(n) / f"{n}.v") for n in CELLS]
    for s in sources:
        assert "specify" in open(s).read()
    tb = build_dir / "tb.v"
    tb.write_text(TESTBENCH)
    exe = build_dir / "tb.vvp"
    subprocess.run([kit.tool("iverilog"), "-o", str(exe), str(tb), *sources], check=True)
    out = subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout
    m = re.search(r"errors=(\d+) toggles=(\d+)", out)
    assert m and m.group(1) == "0" and int(m.group(2)) >= 8, out
