"""Headroom of every HBT of the extracted ecl_div2 and its reference, at hbt_typ and hbt_wcs: the
largest collector-emitter voltage, at DC and over transients at the stated amplitude, stays below the
model's vce_max (the datasheet's headroom table comes from the same measurement)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from knip.cells import ecl

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_ecl_headroom")


@pytest.fixture(scope="module")
def measured():
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(("typ", "slow"), pool.map(ecl.headroom, ("typ", "slow"))))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_no_hbt_over_vce_max(measured, corner):
    h = measured[corner]
    assert h["vce_max_v"] == pytest.approx(1.6)
    assert len(h["devices"]) == 15              # 14 in the divider, QREF in the reference
    worst = max(h["devices"].items(), key=lambda kv: max(kv[1]["vce_dc_v"], kv[1]["vce_tran_v"]))
    assert max(worst[1]["vce_dc_v"], worst[1]["vce_tran_v"]) < h["vce_max_v"], worst
