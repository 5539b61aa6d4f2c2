"""The setup/hold criterion of KNIP's Liberty shown on the kit's own flop: knip.libbench.constraint (a CLK->Q
push-out of libbench.PUSHOUT) on sg13g2_dfrbp_1's schematic netlist at typ lands on the kit's own setup and
hold tables within the spec's arc tolerance of CLK->Q, rising and falling D, at the fastest slews and at
slews between them, where the pass/fail criterion (D captured at all) sits on the optimistic side of
every kit value."""
import pytest

from knip import bench, kit, libbench, libparse, spec

pytestmark = pytest.mark.xdist_group("test_liberty_kit")

POINTS = [(kind, rises, slews) for kind in ("setup", "hold") for rises in (True, False)
          for slews in ((0.0186, 0.0186), (0.51636, 0.51636))]


@pytest.fixture(scope="module")
def kit_table():
    pvt = libbench.pvt("typ")
    text = kit.kit_file("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{pvt.lib_name}.lib").read_text()
    start = text.index(f"cell ({bench.KIT_FLOP})")
    end = text.index("\n  cell (", start + 1)
    lib = libparse.parse(text[:text.index("  cell (")] + text[start:end] + "\n}\n")
    d = lib.one("cell", bench.KIT_FLOP).one("pin", "D")

    def value(kind: str, rises: bool, d_slew: float, clk_slew: float) -> float:
        g = next(t for t in d.find("timing") if t.attrs["timing_type"] == f"{kind}_rising")
        return libparse.table(lib, g.find(f"{'rise' if rises else 'fall'}_constraint")[0]).at(d_slew, clk_slew)
    return value


@pytest.fixture(scope="module")
def searched(build_dir):
    """Every point by the push-out criterion and by pass/fail (no push-out limit at all), each set searched
    side by side."""
    dut, pvt, work = bench.kit_flop(), libbench.pvt("typ"), build_dir / "kit_flop"
    points = [(*slews, rises, kind == "hold") for kind, rises, slews in POINTS]
    return {limit: libbench.constraints(dut, pvt, points, work, pushout=pushout)
            for limit, pushout in (("pushout", libbench.PUSHOUT), ("pass_fail", 10.0))}


@pytest.mark.parametrize("kind, rises, slews", POINTS)
def test_pushout_criterion_lands_on_the_kit_table(searched, kit_table, kind, rises, slews):
    d_slew, clk_slew = slews
    point = (d_slew, clk_slew, rises, kind == "hold")
    ours, ref = searched["pushout"][point]
    table = kit_table(kind, rises, d_slew, clk_slew)
    tol = spec.load()["liberty"]["arc_tolerance"] * ref
    assert abs(ours - table) <= tol, f"{kind} D {'rise' if rises else 'fall'}: ours {ours:.4f}, kit {table:.4f} ns, tolerance {tol:.4f}"
    # pass/fail (no push-out limit at all) is optimistic against the kit: a smaller setup, a smaller hold
    optimistic, _ = searched["pass_fail"][point]
    assert optimistic < table, f"pass/fail {optimistic:.4f} is not below the kit's {table:.4f}"
