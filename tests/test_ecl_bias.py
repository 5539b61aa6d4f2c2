"""bias_ecl: kit DRC zero errors, LVS match, LEF current; the DC test on its extracted netlist: VB and a
replica tail's current at typ/hbt_typ and slow/hbt_wcs, the tail inside the model's valid range per emitter
(3 mA x Nx, sg13g2_hbt_mod.lib) and within the datasheet's bounds."""
import pytest

from knip import catalog, drc, layout, lvs, views
from knip.cells import ecl

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_bias")

@pytest.fixture(scope="module")
def gds(build_dir):
    e = catalog.entry("bias_ecl")
    path = build_dir / "bias_ecl.gds"
    layout.write_gds(e.build(), path)
    return path


def test_drc_clean(gds, build_dir):
    result = drc.run_drc(gds, "bias_ecl", build_dir / "drc")
    assert result.clean, result.summary()


def test_lvs_matches(gds, build_dir):
    schematic = build_dir / "bias_ecl_schematic.spice"
    schematic.write_text(catalog.entry("bias_ecl").netlist())
    result = lvs.run_lvs(gds, "bias_ecl", schematic, build_dir / "lvs")
    assert result.match, result.summary()


def test_committed_lef_is_current():
    e = catalog.entry("bias_ecl")
    committed = (catalog.cell_dir("bias_ecl") / "bias_ecl.lef").read_text()
    assert committed == e.lef("bias_ecl")
    assert views.lef_matches_layout(committed, e.build()) == []


def test_valid_current_per_emitter_is_read_from_the_model_file():
    assert ecl.ic_max_ma_per_emitter() == pytest.approx(3.0)


def test_replica_tail_current_at_both_corners():
    got = {c: ecl.bias_point(c) for c in ("typ", "slow")}
    nx = ecl._tail_nx()
    for c, r in got.items():
        assert 1.0 < r["vb_v"] < 1.4, r
        assert 1.5 < r["i_tail_ma"] / nx < ecl.ic_max_ma_per_emitter(), r
    assert got["slow"]["i_tail_ma"] < got["typ"]["i_tail_ma"]      # lower supply and hotter: less current
