"""The row-cell block through OpenROAD-flow-scripts, then the kit's own DRC and LVS on its GDS.

ORFS's own `make drc` uses a minimal deck and its `make lvs` does nothing on this platform, so
sign-off is knip.drc (the kit's full deck) and knip.lvs against a netlist that OpenROAD writes with
every filler and decap (`write_cdl -include_fillers`), followed by the kit's stdcell CDL and our
hand-written schematics."""
from __future__ import annotations

import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from . import catalog, drc, kit, layout, lvs

CASE = kit.ROOT / "tests" / "cases" / "block"
TOP = "knip_block"
ROW_CELLS = ("tspc_dff", "tspc_div2")
KIT_CDL = ("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")

CDL_TCL = """read_db {odb}
write_cdl -include_fillers -masters "{masters}" {out}
"""


class FlowError(RuntimeError):
    pass


@dataclass
class BlockResult:
    results: Path
    gds: Path
    drc: drc.DrcResult
    lvs: lvs.LvsResult
    flow_s: float
    instances: dict


def _env(work: Path) -> dict:
    return {"KNIP_CASE": str(CASE), "KNIP_CELLS": str(kit.CELLS), "KNIP_GDS": str(work / "cells"),
            "FLOW_HOME": str(kit.flow_home()), "WORK_HOME": str(work)}


def run_orfs(work: Path, jobs: int) -> Path:
    """Synthesis to GDS; returns the results folder with 6_final.*."""
    work = Path(work).resolve()
    for stale in ("logs", "objects", "reports", "results"):   # make would trust an earlier run's files
        shutil.rmtree(work / stale, ignore_errors=True)
    for name in ROW_CELLS:
        layout.write_gds(catalog.entry(name).build(), work / "cells" / f"{name}.gds")
    cmd = ["make", "-f", str(kit.flow_home() / "Makefile"), f"DESIGN_CONFIG={CASE / 'config.mk'}",
           f"WORK_HOME={work}", f"NUM_CORES={jobs}"]
    code = kit.run(cmd, cwd=work, log=work / "orfs.log", timeout_s=3000, env=_env(work), cores=jobs)
    results = work / "results" / kit.PDK / TOP / "base"
    if code != 0 or not (results / "6_final.gds").is_file():
        tail = (work / "orfs.log").read_text(errors="replace")[-3000:]
        raise FlowError(f"ORFS failed (exit {code}); see {work / 'orfs.log'}:\n{tail}")
    return results


def lvs_netlist(results: Path, out_dir: Path) -> Path:
    """Block CDL with fillers and decaps, then the kit's stdcell CDL and our schematics."""
    out_dir.mkdir(parents=True, exist_ok=True)
    masters = [kit.kit_file(*KIT_CDL)] + [catalog.entry(n).schematic for n in ROW_CELLS]
    script = out_dir / "cdl.tcl"
    top_cdl = out_dir / f"{TOP}_top.cdl"
    script.write_text(CDL_TCL.format(odb=results / "6_final.odb", masters=" ".join(map(str, masters)), out=top_cdl))
    code = kit.run([kit.tool("openroad"), "-no_init", "-exit", str(script)], cwd=out_dir, log=out_dir / "cdl.log")
    if code != 0 or not top_cdl.is_file():
        raise FlowError(f"openroad write_cdl failed (exit {code}); see {out_dir / 'cdl.log'}")
    full = out_dir / f"{TOP}.cdl"
    full.write_text("".join(Path(p).read_text() + "\n" for p in [top_cdl, *masters]))
    return full


def instances(results: Path) -> dict[str, int]:
    """Cell masters of the final netlist and how many of each."""
    counts: dict[str, int] = {}
    for line in (results / "6_final.v").read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and (words[0].startswith("sg13g2_") or words[0] in ROW_CELLS):
            counts[words[0]] = counts.get(words[0], 0) + 1
    return counts


def run_block(work: Path | None = None, jobs: int | None = None) -> BlockResult:
    work = Path(work or kit.BUILD / "block").resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    # a block this small gains little from more threads; the slots go to other tools meanwhile
    results = run_orfs(work, jobs or min(2, kit.job_slots()))
    flow_s = time.perf_counter() - t0
    gds = results / "6_final.gds"
    d = drc.run_drc(gds, TOP, work / "signoff" / "drc")
    l = lvs.run_lvs(gds, TOP, lvs_netlist(results, work / "signoff" / "cdl"), work / "signoff" / "lvs")
    return BlockResult(results, gds, d, l, flow_s, instances(results))


def main() -> int:
    kit.force_pdk_env()
    r = run_block()
    print(f"block {TOP}: ORFS {r.flow_s:.0f} s, cells {r.instances}")
    print(r.drc.summary())
    print(r.lvs.summary())
    return 0 if r.drc.clean and r.lvs.match else 1


if __name__ == "__main__":
    raise SystemExit(main())
