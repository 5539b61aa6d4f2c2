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
