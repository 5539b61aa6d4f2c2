"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep).

Its exit code is 0 on a mismatch, so the verdict is the match signature in the log together with
the lvsdb cross-reference (every circuit matched, every schematic pin found in the layout)."""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

RUN_LVS = ("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MATCH = "Congratulations! Netlists match."


class LvsError(RuntimeError):
    """The LVS run itself failed (no comparison happened)."""


@dataclass
class LvsResult:
    top: str
    match: bool
    run_dir: Path
    problems: list[str] = field(default_factory=list)

    @property
    def extracted(self) -> Path:
        found = sorted(self.run_dir.glob("*_extracted.cir"))
        if not found:
            raise LvsError(f"LVS of {self.top} wrote no extracted netlist in {self.run_dir}")
        return found[0]

    def summary(self) -> str:
        if self.match:
            return f"LVS {self.top}: netlists match"
        return f"LVS {self.top}: MISMATCH\n" + "\n".join(f"  {p}" for p in self.problems[:40])


def read_lvsdb(path: Path) -> list[str]:
    """What does not match, in words; empty when layout and schematic agree pin for pin."""
    import klayout.db as kdb
    X = kdb.NetlistCrossReference
    db = kdb.LayoutVsSchematic()
    db.read(str(path))
    xref = db.xref()
    good = (X.Match, X.MatchWithWarning)
    problems = []

    def name(obj) -> str:
        if obj is None:
            return "(missing)"
        return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name

    for cp in xref.each_circuit_pair():
        circuit = name(cp.first()) if cp.first() else name(cp.second())
        if cp.status() not in good:
            problems.append(f"circuit {circuit}: {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.first() is None or pp.second() is None:
                side = "layout" if pp.first() is None else "schematic"
                problems.append(f"{circuit}: pin {name(pp.first() or pp.second())} missing in the {side}")
        for npair in xref.each_net_pair(cp):
            lay, sch = npair.first(), npair.second()
            if lay is not None and sch is not None and lay.name and not lay.name.startswith("$") \
                    and lay.name.lower() != (sch.name or "").lower():
                problems.append(f"{circuit}: layout net {lay.name} is schematic net {sch.name} (labels misplaced)")
            if npair.status() not in good:
                problems.append(f"{circuit}: net layout {name(npair.first())} / schematic {name(npair.second())}: {npair.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in good or (dp.status() == X.MatchWithWarning):
                problems.append(f"{circuit}: device layout {name(dp.first())} / schematic {name(dp.second())}: {dp.status()}")
    return problems


def run_lvs(gds: Path, top: str, netlist: Path, run_dir: Path) -> LvsResult:
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for f in (gds, netlist):
        if not f.is_file():
            raise LvsError(f"LVS input missing: {f}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit.eda_python(), str(kit.kit_file(*RUN_LVS)), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    code = kit.run(cmd, cwd=run_dir, log=run_dir / "knip_lvs.log")
    logs = [p for p in run_dir.glob("*.log") if p.name != "knip_lvs.log" and not p.name.startswith("lvs_run_")]
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if code != 0 or not dbs:
        tail = (run_dir / "knip_lvs.log").read_text(errors="replace")[-2000:]
        raise LvsError(f"kit LVS on {top} did not compare (exit {code}):\n{tail}")
    signature = any(MATCH in p.read_text(errors="replace") for p in logs)
    problems = read_lvsdb(dbs[0])
    if not signature and not problems:
        problems = ["the log has no match signature (see the run folder)"]
    return LvsResult(top, signature and not problems, run_dir, problems)
