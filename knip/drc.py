"""Sign-off DRC: the kit's run_drc.py, full deck (maximal rules included), no density."""
from __future__ import annotations

import collections
import re
import shutil
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from . import kit

RUN_DRC = ("libs.tech", "klayout", "tech", "drc", "run_drc.py")


class DrcError(RuntimeError):
    """The DRC run itself failed (not: the layout has violations)."""


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    where: str

    def __str__(self) -> str:
        return f"{self.rule} in {self.cell} at {self.where}"


@dataclass
class DrcResult:
    gds: Path
    top: str
    violations: list[Violation]
    run_dir: Path

    @property
    def clean(self) -> bool:
        return not self.violations

    def counts(self) -> dict[str, int]:
        return dict(collections.Counter(v.rule for v in self.violations))

    def summary(self) -> str:
        if self.clean:
            return f"DRC {self.top}: clean"
        lines = [f"DRC {self.top}: {len(self.violations)} violation(s) {self.counts()}"]
        lines += [f"  {v}" for v in self.violations[:20]]
        return "\n".join(lines)


def parse_lyrdb(path: Path) -> list[Violation]:
    root = ET.parse(path).getroot()
    found = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        value = item.find("values/value")
        where = re.sub(r"^[a-z-]+: ", "", value.text.strip()) if value is not None and value.text else ""
        found.append(Violation(rule, cell, where))
    return found


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    """Run the kit deck on `top` in `gds`; raise DrcError when the run produced no report."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"no layout to check: {gds}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit.eda_python(), str(kit.kit_file(*RUN_DRC)), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density",
           # run_drc.py hands this to every deck as `threads`; KLayout 0.30.8's deep mode has crashed
           # (SIGSEGV in the maximal deck) with 8 threads on a loaded host. We parallelise across runs instead.
           "--density_thr=1"]
    code = kit.run(cmd, cwd=run_dir, log=run_dir / "knip_drc.log")
    reports = sorted(run_dir.glob("*.lyrdb"))
    log_text = (run_dir / "knip_drc.log").read_text(errors="replace")
    # both decks must have reported: merged into *_full, or one report each
    ends = {r.name for r in reports}
    complete = any(n.endswith("_full.lyrdb") for n in ends) or (
        any(n.endswith("_main.lyrdb") for n in ends) and any(n.endswith("_sg13g2_maximal.lyrdb") for n in ends))
    if code not in (0, 1) or not reports or not complete or "CalledProcessError" in log_text:
        tail = (run_dir / "knip_drc.log").read_text(errors="replace")[-2000:]
        raise DrcError(f"kit DRC on {top} failed (exit {code}, reports {len(reports)}):\n{tail}")
    violations = [v for r in reports for v in parse_lyrdb(r)]
    if code == 1 and not violations:
        raise DrcError(f"kit DRC on {top} exited 1 but its report lists no violation (see {run_dir})")
    return DrcResult(gds, top, violations, run_dir)
