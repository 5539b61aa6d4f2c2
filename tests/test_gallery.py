"""The primitives gallery: kit DRC clean, LVS match against its hand-written netlist, and both
extraction routes simulate within 5 % of the schematic at mos_tt and mos_ss."""
import re

import pytest

from knip import catalog, devicebench, drc, extract, layout, lvs, netlist, sim

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_gallery")


TOLERANCE = 0.05


@pytest.fixture(scope="module")
def gallery(build_dir):
    e = catalog.entry("primitives")
    layout.write_gds(e.build(), e.gds)
    return e


@pytest.fixture(scope="module")
def lvs_result(gallery, build_dir):
    return lvs.run_lvs(gallery.gds, "primitives", gallery.schematic, build_dir / "lvs")


@pytest.fixture(scope="module")
def netlists(gallery, lvs_result, build_dir):
    magic = extract.magic(gallery.gds, "primitives", build_dir / "magic")
    reference = extract.kit_lvs_netlist(lvs_result.extracted, "primitives", build_dir / "klayout")
    kpex = extract.kpex(gallery.gds, "primitives", gallery.schematic, reference, build_dir / "kpex")
    return {"schematic": gallery.schematic, "magic_c": magic["c"], "magic_rc": magic["rc"], "kpex": kpex,
            "magic_raw": magic["c"].with_name("primitives_c_raw.spice"), "klayout": reference}


def test_gds_top_cell_is_primitives(gallery):
    import gdstk
    tops = [c.name for c in gdstk.read_gds(str(gallery.gds)).top_level()]
    assert tops == ["primitives"]


def test_drc_zero_errors(gallery, build_dir):
    result = drc.run_drc(gallery.gds, "primitives", build_dir / "drc")
    assert result.clean, result.summary()


def test_lvs_matches(lvs_result):
    assert lvs_result.match, lvs_result.summary()


def test_every_terminal_is_labelled(gallery):
    import gdstk
    top = [c for c in gdstk.read_gds(str(gallery.gds)).cells if c.name == "primitives"][0]
    labels = {lab.text for lab in top.labels}
    ports = set(netlist.subckt_ports(gallery.schematic.read_text(), "primitives"))
    assert labels == ports


def _nx(path):
    return {tuple(n.lower() for n in d["nodes"][:3]): int(d["params"].get("nx", "0")) for d in netlist.devices(path.read_text())
            if d["model"] == "npn13g2"}


def test_magic_npn_faults_are_detected_and_repaired(netlists):
    raw = [d for d in netlist.devices(netlists["magic_raw"].read_text()) if d["model"] == "npn13g2"]
    assert len(raw) == 4
    # Magic as it is: le/we swapped, no Nx, emitter on an isolated node
    assert all(d["params"]["le"] == "70n" and d["params"]["we"] == "0.9u" and "nx" not in d["params"] for d in raw)
    assert not any(d["nodes"][2].endswith("_e") for d in raw)
    fixed = [d for d in netlist.devices(netlists["magic_c"].read_text()) if d["model"] == "npn13g2"]
    assert all(netlist.si_value(d["params"]["we"]) == pytest.approx(0.07e-6) for d in fixed)
    assert all(netlist.si_value(d["params"]["le"]) == pytest.approx(0.9e-6) for d in fixed)


@pytest.mark.parametrize("route", ["magic_c", "magic_rc", "kpex", "klayout"])
def test_npn_nx_is_right_in_extracted_netlists(netlists, route):
    assert _nx(netlists[route]) == {(f"q{i}_c", f"q{i}_b", f"q{i}_e"): nx for i, nx in enumerate([1, 2, 4, 8])}


@pytest.mark.parametrize("corner", [sim.TYPICAL, sim.SLOW], ids=lambda c: c.name)
def test_extracted_devices_simulate_like_the_schematic(netlists, corner, build_dir):
    work = build_dir / "sim"
    ref = devicebench.measure(netlists["schematic"].read_text(), corner, work, f"schematic_{corner.name}")
    assert len(ref) == 12 + 12 + 8 + 4
    assert all(v > 0 for v in ref.values())
    for route in ("magic_c", "magic_rc", "kpex"):
        got = devicebench.measure(netlists[route].read_text(), corner, work, f"{route}_{corner.name}")
        off = {dev: got[dev] / ref[dev] - 1 for dev in ref}
        worst = max(off, key=lambda d: abs(off[d]))
        assert abs(off[worst]) <= TOLERANCE, f"{route} {corner.name}: {worst} off by {off[worst]:+.1%}"


def test_slow_corner_is_slower(netlists, build_dir):
    tt = devicebench.measure(netlists["schematic"].read_text(), sim.TYPICAL, build_dir / "sim", "schem_tt2")
    ss = devicebench.measure(netlists["schematic"].read_text(), sim.SLOW, build_dir / "sim", "schem_ss2")
    assert ss["n4"] < tt["n4"] and ss["p4"] < tt["p4"] and ss["r1"] > tt["r1"]


# What Magic wrote for a lone npn13G2 Nx=2 (knip.primitives, placed at the origin of a cell `top`):
# one device for both emitters, le/we swapped, and the emitter on the node of the second window; the
# probes as it answered them. The capacitor card is added: it puts the emitter Metal2 net in the
# netlist, as any wiring to the emitter does (a lone device has none, see the first refusal below).
MAGIC_NPN_RAW = """\
.subckt top
X0 a_n185_196# w_n203_n494# a_363_n90# a_n630_n626# npn13g2 le=70n we=0.9u
C0 m1_n70_n157# a_n630_n626# 1.5f
.ends
"""
MAGIC_NPN_PROBES = "window 0 0 a_n7_n90#\nwindow 0 1 a_363_n90#\nmetal 0 m1_n70_n157#\n"
NPN_NX2 = extract.Npn(emitters=[(0.0, 0.0), (1.85, 0.0)], pin=(-0.725, -0.0075), we_um=0.07, le_um=0.9)


def test_fix_magic_npn_repairs_what_it_can():
    # the control for the refusals below: the same input, unbroken, is repaired
    fixed = [d for d in netlist.devices(extract.fix_magic_npn(MAGIC_NPN_RAW, [NPN_NX2], MAGIC_NPN_PROBES))
             if d["model"] == "npn13g2"]
    assert len(fixed) == 1 and fixed[0]["nodes"][2] == "m1_n70_n157#"
    assert fixed[0]["params"]["nx"] == "2"
    assert netlist.si_value(fixed[0]["params"]["we"]) == pytest.approx(0.07e-6)
    assert netlist.si_value(fixed[0]["params"]["le"]) == pytest.approx(0.9e-6)


@pytest.mark.parametrize("raw, probes, npns, message", [
    # an emitter Metal2 that reaches nothing else: Magic keeps no node for it (seen on a lone npn)
    (MAGIC_NPN_RAW.replace("C0 m1_n70_n157# a_n630_n626# 1.5f\n", ""), MAGIC_NPN_PROBES, [NPN_NX2],
     r"Magic net m1_n70_n157# \(an npn13G2 emitter\) is not a node of the netlist and has 0 extresist subnodes"),
    # extresist split the emitter net in two: which piece the emitter sits on cannot be told
    (MAGIC_NPN_RAW.replace("C0 m1_n70_n157# a_n630_n626# 1.5f",
                           "R0 m1_n70_n157.t1 m1_n70_n157.t2 3\nC0 m1_n70_n157.t1 a_n630_n626# 1.5f"),
     MAGIC_NPN_PROBES, [NPN_NX2], r"has 2 extresist subnodes, not one"),
    # the device's emitter is on a node that no probe of a window returned
    (MAGIC_NPN_RAW, MAGIC_NPN_PROBES.replace("a_363_n90#", "a_999_n90#"), [NPN_NX2],
     r"Magic npn13g2 X0: emitter node a_363_n90# is not one of the probed windows"),
    # Magic wrote no device line for an npn13G2 of the layout
    (MAGIC_NPN_RAW.replace("X0 ", "* X0 "), MAGIC_NPN_PROBES, [NPN_NX2],
     r"Magic wrote no npn13g2 line for 1 of 1 npn13G2 device"),
], ids=["emitter-net-absent", "emitter-net-split", "emitter-not-probed", "device-dropped"])
def test_fix_magic_npn_refuses_what_it_cannot_repair(raw, probes, npns, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.fix_magic_npn(raw, npns, probes)
