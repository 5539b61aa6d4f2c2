"""The behavioural Verilog models against the extracted netlists (Magic R+C) at tt and ss: the same
clock (and data) into both, the output sequences compared; current-mode and HBT dividers must also
reach their stated swing at the stated operating point (knip.charz.Rival.check_*)."""
import pytest

from knip import catalog, charz, divbench as B, modelcheck, sim

CYCLES = 24
CORNERS = [("tt", sim.TYPICAL), ("ss", sim.SLOW)]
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
    settled = slice(B.SETTLE_CYCLES, CYCLES)
    s, m = spice[settled], model[settled]
    assert s == m or s == [1 - b for b in m], f"{name} {corner_name}: circuit {s} model {m}"
    assert len(set(s)) == 2, f"{name} {corner_name} does not toggle: {s}"
    if r.family in ("cml", "ecl"):
        w = B.simulate(dut, corner, work, f, r.check_amp)
        assert B.swing(w, f)[1] >= r.stated_swing_v, f"{name} {corner_name}: swing {B.swing(w, f)}"


LATCHES = {"cml_lat_tail": "cml_div2_tail", "cml_lat_pseudo": "cml_div2_pseudo"}


@pytest.mark.parametrize("corner_name, corner", CORNERS)
@pytest.mark.parametrize("latch", LATCHES)
def test_latch_follows_its_model(latch, corner_name, corner, build_dir):
    r = charz.rival(LATCHES[latch])
    net, sub = charz.extracted(latch)
    bias = None
    if r.bias_cell:
        bnet, bsub = charz.extracted(r.bias_cell)
        bias = (bnet, bsub, {"VDD": "VDD", "VSS": "VSS", "VB": "VB"})
    pins = {k: k for k in ("CK", "CKB", "D", "DB", "Q", "QB", "VDD", "VSS")}
    ties = {}
    if bias:
        pins["VB"] = "VB"
    else:
        ties["VB"] = "VSS"
    dut = B.Dut(latch, net, sub, pins, ck_dc=r.ck_dc, bias=bias, ties=ties)
    data = [1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1]
    f = r.check_ghz * 1e9
    work = build_dir / latch / corner_name
    spice = modelcheck.spice_bits(dut, corner, f, r.check_amp, len(data), work, data=data)
    model = modelcheck.verilog_bits(_model(latch), latch, pins, f, len(data), work / "v", data=data)
    assert spice[2:] == model[2:], f"{latch} {corner_name}: circuit {spice} model {model}"
