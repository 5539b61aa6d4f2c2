"""How long a row cell's leakage holds after its last edge, per cell and corner: the datasheets state it
beside the Liberty's leakage (read libbench.LEAK_READ_NS after the last edge). The cells are dynamic: after
the switched nodes settle, the floating ones drift, the supply current creeps up and, hot, a node nears
mid-rail and the current runs away or Q is lost. Each state of the Liberty's leakage groups runs to
libbench.LEAK_WATCH_NS (libbench.leakage_hold_ns); the figure is the shortest hold over the states.

Results: build/char/leakdrift/<corner>.json, gathered into reports/measurements.json by `make characterise`
as <cell>.<corner>.leak_hold_us (null: every state holds to leak_watch_us), leak_hold_state (the state that
sets it, as a Liberty `when`) and leak_watch_us; CI checks them by runs of its own (knip.figcheck)."""
from __future__ import annotations

import json

from . import bench, kit, libbench, liberty
from .kit import BUILD

WORK = BUILD / "char" / "leakdrift"


def measure(corner: str, jobs: int = 8) -> dict:
    """{cell: {"holds_ns": {when: ns or None}, "hold_us", "state", "watch_us"}} at one corner; written to
    build/char/leakdrift/<corner>.json and returned."""
    pvt = libbench.pvt(corner)
    out = {"corner": corner, "lib_corner": pvt.lib_name, "extractor": "Magic R+C"}
    with kit.file_lock(WORK / f"{corner}.lock"):
        for cell in liberty.CELLS:
            dut, work = bench.extracted(cell), WORK / cell / corner
            # the Liberty's own quiet time between edges, so each reading is the Liberty's value for its state
            quiet = liberty.settling(dut, pvt, work, jobs).at(liberty.LOADS_PF[0])
            states = {liberty.when(s): libbench.leakage_hold_ns(dut, pvt, s, quiet) for s in libbench.leakage_states(dut)}
            holds = libbench.drive(dut, pvt, work, states, jobs)
            hold_ns, state = libbench.shortest_hold(holds)
            out[cell] = {"holds_ns": holds, "hold_us": None if hold_ns is None else round(hold_ns / 1e3, 2),
                         "state": state, "watch_us": libbench.LEAK_WATCH_NS / 1e3}
        (WORK / f"{corner}.json").write_text(json.dumps(out, indent=1) + "\n")
    return out
