"""The reason for tspc_div2: after Magic R+C extraction, at mos_tt and at mos_ss, it toggles at least
twice as fast as the kit's sg13g2_dfrbp_1 wired as a divide-by-2 (QN -> D, same bench, same extractor),
and it uses less energy per output cycle at a frequency both reach at that corner."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from knip import extract, kit, liberty
from knip.netlist import subckt_ports

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_tspc_speed")


# corner -> a toggle rate both dividers reach there
CORNERS = {"tt": (liberty.TYP, 2.0e9), "ss": (liberty.SLOW, 1.0e9)}


def kit_divider(out_dir):
    """sg13g2_dfrbp_1 from the kit GDS, Magic R+C, wrapped as a divider with the pins of ours."""
    gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    rc = extract.magic(gds, "sg13g2_dfrbp_1", out_dir)["rc"].read_text()
    ports = subckt_ports(rc, "sg13g2_dfrbp_1")
    wiring = {"D": "QB", "Q_N": "QB", "RESET_B": "VDD"}
    wrapper = (f".subckt dfrbp_div2 CLK Q QB VDD VSS\nXk {' '.join(wiring.get(p, p) for p in ports)} sg13g2_dfrbp_1\n"
               ".ends\n")
    return liberty.Dut("dfrbp_div2", rc + wrapper, ("CLK", "Q", "QB", "VDD", "VSS"))


@pytest.fixture(scope="module")
def duts(build_dir):
    return {"tspc": liberty.extracted("tspc_div2", build_dir / "tspc_magic"), "kit": kit_divider(build_dir / "kit_magic")}


@pytest.mark.parametrize("corner", CORNERS)
def test_twice_as_fast_as_the_kit_flop(duts, build_dir, corner):
    pvt = CORNERS[corner][0]
    with ThreadPoolExecutor(2) as pool:
        f_tspc, f_kit = pool.map(lambda k: liberty.fmax_hz(duts[k], pvt, build_dir / k / corner), ("tspc", "kit"))
    print(f"fmax {corner}: tspc_div2 {f_tspc / 1e9:.2f} GHz, dfrbp_1 div2 {f_kit / 1e9:.2f} GHz")
    assert f_tspc >= 2 * f_kit


@pytest.mark.parametrize("corner", CORNERS)
def test_less_energy_per_output_cycle(duts, build_dir, corner):
    pvt, common_hz = CORNERS[corner]
    with ThreadPoolExecutor(2) as pool:
        e_tspc, e_kit = pool.map(lambda k: liberty.energy_per_output_cycle_pj(duts[k], pvt, common_hz,
                                                                               build_dir / k / corner), ("tspc", "kit"))
    print(f"energy per output cycle at {common_hz / 1e9:g} GHz, {corner}: tspc_div2 {e_tspc * 1e3:.1f} fJ, "
          f"dfrbp_1 {e_kit * 1e3:.1f} fJ")
    assert 0 < e_tspc < e_kit
