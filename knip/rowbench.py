"""The row-cell divider against the kit's sg13g2_dfrbp_1 wired as a ÷2 (QN -> D, RESET_B high), both
after Magic R+C extraction, on the Liberty benches' square clock (knip.libbench.divider_wave: edges of
min(5 % T, 20 ps), 2 fF on Q): highest toggle rate (and tspc_div2's lowest) and energy per output cycle
at a rate both reach. The shared sine-clock bench of every first-stage rival is knip.charz; this one
isolates the flops from the clock's slope.

Results: build/char/rowbench/<corner>.json, gathered into reports/measurements.json (row_* figures) by
`make characterise`; CI checks them by runs of its own (knip.figcheck)."""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor

from . import bench, kit, libbench
from .kit import BUILD

# corner -> a toggle rate both dividers reach there, for the energy figure
RATES_HZ = {"typ": 2.0e9, "slow": 1.0e9}
WORK = BUILD / "char" / "rowbench"


def duts() -> dict[str, bench.Dut]:
    """Both dividers, Magic R+C (knip.bench.extracted: once per process, one process at a time)."""
    return {"tspc_div2": bench.extracted("tspc_div2"), "dfrbp_div2": bench.kit_divider()}


def measure(corner: str) -> dict:
    """f_max (GHz), the lowest toggle rate of the dynamic tspc_div2 (kHz; libbench.fmin_hz) and energy per
    output cycle (fJ) of both dividers at one corner; written to build/char/rowbench/<corner>.json and returned.
    (Leakage is the Liberty files' figure.)"""
    if corner not in RATES_HZ:
        raise KeyError(f"unknown corner {corner!r} for the row-cell bench; known: {', '.join(RATES_HZ)}")
    pvt, common_hz = libbench.pvt(corner), RATES_HZ[corner]
    with kit.file_lock(WORK / f"{corner}.lock"):
        found_duts = duts()

        def one(name: str) -> dict:
            dut, work = found_duts[name], WORK / name / corner
            # only the dynamic flop has a lowest rate: the kit's static flop holds its state at any rate
            fmin = round(libbench.fmin_hz(dut, pvt, work) / 1e3, 2) if name == "tspc_div2" else None
            return {"fmax_ghz": round(libbench.fmax_hz(dut, pvt, work) / 1e9, 3), "fmin_khz": fmin,
                    "fmin_on_floor": fmin is not None and fmin <= libbench.FMIN_FLOOR_HZ / 1e3,
                    "energy_fj": round(libbench.energy_per_output_cycle_pj(dut, pvt, common_hz, work) * 1e3, 2)}

        with ThreadPoolExecutor(2) as pool:
            found = dict(zip(found_duts, pool.map(one, found_duts)))
        result = {"corner": corner, "lib_corner": pvt.lib_name, "energy_at_ghz": common_hz / 1e9,
                  "extractor": "Magic R+C", **found}
        (WORK / f"{corner}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result

