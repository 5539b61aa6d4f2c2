"""The committed Liberty files and the Verilog models written from them are what our ngspice benches
give now: both row cells at both corners re-characterised from fresh Magic R+C netlists, every file
compared as text with the one in cells/."""
import pytest

from knip import liberty

# the whole characterisation once, on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_liberty_current")


@pytest.fixture(scope="module")
def regenerated():
    return liberty.generate()


def test_every_view_is_regenerated(regenerated):
    names = sorted(p.name for p in regenerated)
    assert names == sorted(f"{c}{s}" for c in liberty.CELLS for s in (".lib", "_slow.lib", ".v"))


@pytest.mark.parametrize("view", [f"{c}{s}" for c in liberty.CELLS for s in (".lib", "_slow.lib", ".v")])
def test_committed_view_equals_the_regenerated_one(regenerated, view):
    path = next(p for p in regenerated if p.name == view)
    assert path.read_text() == regenerated[path], f"{path} is stale: run `make liberty`"
