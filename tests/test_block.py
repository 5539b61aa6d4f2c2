"""The row-cell block through OpenROAD-flow-scripts: both TSPC cells placed and routed among kit
cells, and its merged GDS passes the kit's full DRC and the kit's LVS against OpenROAD's netlist
(fillers and decaps included) over the kit CDL and our hand-written schematics."""
import pytest

from knip import flow

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_block")



@pytest.fixture(scope="module")
def block(build_dir):
    return flow.run_block(build_dir / "orfs")


def test_both_row_cells_survive_the_flow(block):
    assert block.instances.get("tspc_dff") == 1 and block.instances.get("tspc_div2") == 1, block.instances
    assert any(name.startswith("sg13g2_df") for name in block.instances), block.instances


def test_block_drc_zero_errors(block):
    assert block.drc.clean, block.drc.summary()


def test_block_lvs_matches(block):
    assert block.lvs.match, block.lvs.summary()
