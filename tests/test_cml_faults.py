"""Planted faults in the CML rivals must fail:
* the cross-coupled pair of cml_lat_pseudo cut from the Q/QB lines: the ÷2 no longer divides;
* the VB contact of cml_lat_tail's tail removed: LVS fails on VB;
* a cml_lat_tail LEF with Q and QB exchanged, used to route cml_div2_tail: LVS fails."""
import pytest

from knip import bench, catalog, charz, damage, divbench as B, extract, layout, lvs, sim, views
from knip.cells import cml

from cml_support import VB_Y, built, latch_pair_drain_vias, vias_on_track

F_HZ, AMP = 4e9, 0.6      # an easy point: the healthy ÷2 divides here at typ


def _divides(gds, work):
    net = extract.magic(gds, "cml_div2_pseudo", work / "magic")["rc"].read_text()
    pins = {k: k for k in ("CK", "CKB", "Q", "QB", "VDD", "VSS")}
    dut = bench.Dut("cml_div2_pseudo", net, "cml_div2_pseudo", pins, ck_dc=charz.rival("cml_div2_pseudo").ck_dc,
                    ties={"VB": "VSS"})
    return B.divides(B.simulate(dut, sim.TYPICAL, work / "sim", F_HZ, AMP), F_HZ, 1.2)


def test_cutting_the_cross_coupled_drains_loses_division(build_dir):
    gds, _ = built("cml_div2_pseudo", build_dir)
    assert _divides(gds, build_dir / "healthy"), "the healthy divider must divide at the test point"
    cut = gds
    for i, box in enumerate(latch_pair_drain_vias(gds, "cml_lat_pseudo")):
        cut = damage.remove_shapes(cut, build_dir / f"cut{i}.gds", "cml_lat_pseudo", "Via1", box)
    assert not _divides(cut, build_dir / "cut")


def test_removing_the_vb_contact_fails_lvs(build_dir):
    gds, netlist = built("cml_lat_tail", build_dir)
    bad = damage.remove_shapes(gds, build_dir / "novb.gds", "cml_lat_tail", "Via1", vias_on_track(gds, "cml_lat_tail", VB_Y))
    result = lvs.run_lvs(bad, "cml_lat_tail", netlist, build_dir / "lvs_novb")
    assert not result.match
    assert "vb" in "\n".join(result.problems).lower(), result.summary()


def test_q_qb_swapped_on_the_latch_lef_fails_lvs(build_dir):
    latch = cml.CELLS["cml_lat_tail"]()
    good = views.lef(latch, cml.lef_pins(latch))
    swapped = good.replace("PIN QB\n", "PIN @@\n").replace("END QB\n", "END @@\n") \
        .replace("PIN Q\n", "PIN QB\n").replace("END Q\n", "END QB\n").replace("PIN @@\n", "PIN Q\n").replace("END @@\n", "END Q\n")
    assert swapped != good
    gds = build_dir / "swapped_div2.gds"
    layout.write_gds(cml.cml_div2("cml_div2_tail", latch, swapped), gds)
    netlist = build_dir / "div2.spice"
    netlist.write_text(catalog.entry("cml_div2_tail").netlist())
    result = lvs.run_lvs(gds, "cml_div2_tail", netlist, build_dir / "lvs_swapped")
    assert not result.match, result.summary()
    # the fault is the output pair: Q and QB land on the master's outputs, nothing else is wrong
    named = "\n".join(result.problems)
    assert "layout net Q is schematic net MQB" in named and "layout net QB is schematic net MQ" in named, named
    assert not any(n in named for n in ("CK", " VB", " VDD", " VSS")), named
