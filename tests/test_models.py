"""The behavioural Verilog models against the extracted netlists (Magic R+C) at typ and slow: the same
clock (and data) into both, the output sequences compared; current-mode and HBT dividers must also
reach their stated swing at the stated operating point (knip.charz.Rival.check_*), and every divider's
output must follow the model's clock edge (modelcheck.edge_problem)."""
import pytest

from knip import bench, catalog, charz, division, divbench as B, modelcheck, sim, spec

CYCLES = division.SETTLE_CYCLES + division.COUNT_CYCLES + 1     # the divider bench's own run
CORNERS = [(c, sim.corner(c)) for c in spec.corner_set("default")]
DIVIDERS = [n for n, r in charz.RIVALS.items() if r.cell in catalog.names()]


def _model(name):
    return catalog.cell_dir(name) / f"{name}.v"


@pytest.mark.parametrize("corner_name, corner", CORNERS)
@pytest.mark.parametrize("name", DIVIDERS)
def test_divider_follows_its_model(name, corner_name, corner, build_dir):
    r = charz.rival(name)
    dut = charz.dut_of(r)
    f = r.check_ghz * 1e9
    work = build_dir / name / corner_name
    spice = modelcheck.spice_bits(dut, corner, f, r.check_amp, CYCLES, work)
    model = modelcheck.verilog_bits(_model(r.cell), r.cell, r.pins, f, CYCLES, work / "v")
    settled = slice(division.SETTLE_CYCLES, CYCLES)
    s, m = spice[settled], model[settled]
    assert s == m or s == [1 - b for b in m], f"{name} {corner_name}: circuit {s} model {m}"
    assert len(set(s)) == 2, f"{name} {corner_name} does not toggle: {s}"
    w = B.simulate(dut, corner, work, f, r.check_amp, cycles=CYCLES)
    verdict = B.divides(w, f, r.vdd * corner.vdd_scale)
    assert verdict, f"{name} {corner_name}: {verdict.reason} {verdict.detail}"
    problem = modelcheck.edge_problem(w, f, _model(r.cell), r.vdd * corner.vdd_scale)
    assert problem is None, f"{name} {corner_name}: {problem}"
    if r.family in ("cml", "ecl"):   # current-mode and HBT dividers state their swing
        assert r.stated_swing_v, f"{name} states no swing"
        assert B.swing(w, f)[1] >= r.stated_swing_v, f"{name} {corner_name}: swing {B.swing(w, f)}"


# the cells with a data input, each checked at the operating point of the divider built from it
DATA_CELLS = {"cml_lat_tail": "cml_div2_tail", "cml_lat_pseudo": "cml_div2_pseudo", "ecl_lat": "ecl_div2",
              "tspc_dff": "tspc_div2"}


@pytest.mark.parametrize("corner_name, corner", CORNERS)
@pytest.mark.parametrize("cell", DATA_CELLS)
def test_data_cell_follows_its_model(cell, corner_name, corner, build_dir):
    r = charz.rival(DATA_CELLS[cell])
    latch = bench.extracted(cell)
    bias = None
    if r.bias_cell:
        b = bench.extracted(r.bias_cell)
        bias = (b.netlist, b.subckt, {"VDD": "VDD", "VSS": "VSS", "VB": "VB"})
    roles = ("CK", "CKB", "D", "DB", "Q", "QB", "VDD", "VSS") if r.differential else ("CLK", "D", "Q", "QB", "VDD", "VSS")
    pins = {k: k for k in roles}
    ties = {}
    if r.differential:
        if bias:
            pins["VB"] = "VB"
        else:
            ties["VB"] = "VSS"
    dut = bench.Dut(cell, latch.netlist, latch.subckt, pins, vdd=r.vdd, ck_dc=r.ck_dc, differential=r.differential,
                    bias=bias, ties=ties, max_step_s=r.max_step_s)
    data = [1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1]
    f = r.check_ghz * 1e9
    work = build_dir / cell / corner_name
    spice = modelcheck.spice_bits(dut, corner, f, r.check_amp, len(data), work, data=data)
    model = modelcheck.verilog_bits(_model(cell), cell, pins, f, len(data), work / "v", data=data)
    assert spice[2:] == model[2:], f"{cell} {corner_name}: circuit {spice} model {model}"
    assert len(set(spice[2:])) == 2
