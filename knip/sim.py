"""ngspice runner: kit .spiceinit beside each deck, PDK forced, corners by library section name.

A failed or incomplete simulation raises SimError; it never returns empty results."""
from __future__ import annotations

import functools
import hashlib
import re
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit
from .netlist import for_ngspice

SECTIONS = {
    "mos": ("cornerMOSlv.lib", ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")),
    "hbt": ("cornerHBT.lib", ("hbt_typ", "hbt_wcs", "hbt_bcs")),
    "res": ("cornerRES.lib", ("res_typ", "res_wcs", "res_bcs")),
}


class SimError(RuntimeError):
    """ngspice failed, or did not produce what the bench asked for."""


@dataclass(frozen=True)
class Corner:
    mos: str
    hbt: str
    res: str
    temp_c: float
    vdd_scale: float
    name: str

    def __post_init__(self):
        for family, section in (("mos", self.mos), ("hbt", self.hbt), ("res", self.res)):
            if section not in SECTIONS[family][1]:
                raise ValueError(f"unknown {family} corner {section!r}; the kit has {', '.join(SECTIONS[family][1])}")

    def libraries(self) -> str:
        return "\n".join(f".lib {SECTIONS[f][0]} {s}" for f, s in (("mos", self.mos), ("hbt", self.hbt), ("res", self.res)))

    def with_(self, **changes) -> "Corner":
        return replace(self, **changes)


def corner(name: str) -> Corner:
    """A corner of the spec's [corners] by its name there (typ, slow, fast, mos_sf, ...)."""
    from . import spec
    t = spec.corner_table(name)
    return Corner(mos=t["mos"], hbt=t["hbt"], res=t["res"], temp_c=float(t["temp_c"]),
                  vdd_scale=float(t["supply_scale"]), name=name)


def __getattr__(attr: str) -> Corner:
    """TYPICAL and SLOW, the spec's default corners, read when first asked for (a missing spec is then a
    clear error, not an import failure of every module)."""
    names = {"TYPICAL": "typ", "SLOW": "slow"}
    if attr not in names:
        raise AttributeError(f"module {__name__!r} has no attribute {attr!r}")
    return corner(names[attr])


def prepare(workdir: Path) -> None:
    """The kit's .spiceinit beside the deck; written atomically, as parallel runs may share a folder."""
    import os
    import tempfile
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / ".spiceinit"
    source = kit.kit_file("libs.tech", "ngspice", ".spiceinit")
    if target.is_file() and target.read_bytes() == source.read_bytes():
        return
    fd, tmp = tempfile.mkstemp(dir=workdir, prefix=".spiceinit.")
    os.close(fd)
    shutil.copy(source, tmp)
    os.replace(tmp, target)


ERROR_PATTERNS = re.compile(r"^(error|.*\berror:|.*fatal|.*simulation\(s\) aborted|.*timestep too small|"
                            r".*no such vector|.*could not find|.*unknown subckt|.*unknown model|"
                            r".*can't find|.*doAnalyses: .*failed)", re.I | re.M)


@functools.cache
def simulator_and_models() -> str:
    """What a result depends on besides its deck: the ngspice binary and the kit's ngspice files (models,
    OSDI libraries, .spiceinit), each by path, size and modification time."""
    files = [Path(kit.tool("ngspice")).resolve()]
    files += sorted(p for p in kit.kit_file("libs.tech", "ngspice").rglob("*") if p.is_file())
    return "\n".join(f"{p} {p.stat().st_size} {p.stat().st_mtime_ns}" for p in files)


def run(deck: str, workdir: Path, name: str, *, timeout_s: float = 1800) -> str:
    """Run one deck in batch mode; returns the log text. Raises SimError on any error report. Two callers
    of the same deck in the same folder (threads, test workers) take turns: the second finds it done."""
    workdir = Path(workdir)
    prepare(workdir)
    with kit.file_lock(workdir / f"{name}.lock"):
        return _run_once(deck, workdir, name, timeout_s)


def _run_once(deck: str, workdir: Path, name: str, timeout_s: float) -> str:
    deck_path, log, done = workdir / f"{name}.cir", workdir / f"{name}.log", workdir / f"{name}.done"
    # the same deck (its netlists are inside it) run to completion before by the same ngspice on the same
    # models is not run again: its log and outputs stand; `done` is written only after a clean run, so a
    # killed run is always repeated
    stamp = hashlib.sha256("\0".join([deck, simulator_and_models()]).encode()).hexdigest()
    if done.is_file() and done.read_text() == stamp and deck_path.is_file() and deck_path.read_text() == deck:
        return log.read_text(errors="replace")
    done.unlink(missing_ok=True)
    deck_path.write_text(deck)
    code = kit.run([kit.tool("ngspice"), "-b", deck_path.name], cwd=workdir, log=log, timeout_s=timeout_s)
    text = log.read_text(errors="replace")
    bad = ERROR_PATTERNS.search(text)
    if code != 0 or bad:
        raise SimError(f"ngspice {name} failed (exit {code}): {bad.group(0).strip() if bad else ''}\n"
                       f"{text[-1500:]}\n(deck {deck_path})")
    done.write_text(stamp)
    return text


def measurements(log_text: str, names: list[str]) -> dict[str, float]:
    """Values printed by `print name` / `meas` in the log; every name must be there."""
    found = {}
    for name in names:
        m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.M | re.I)
        if not m:
            raise SimError(f"ngspice printed no value for {name}")
        found[name] = float(m[-1])
    return found


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimError(f"ngspice wrote no data to {path}")
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SimError(f"{path}: fewer than two time points")
    return {name: data[:, i] for i, name in enumerate(header)}


HBT = re.compile(r"\bnpn13g2", re.I)
HBT_SHUNT_OHM = 1e12


def deck(title: str, corner: Corner, body: str, *, includes: list[str] = (), control: str = "",
         method: str = "gear", klu: bool = False, options: tuple[str, ...] = ()) -> str:
    """A complete deck: corner libraries, temperature, `.option` lines of the bench's own (`options`),
    included netlists (converted for ngspice).

    No convergence aid that adds current, so a cell's leakage is its own, but where an HBT is in the deck:
    there `.option rshunt` ties every node to ground through HBT_SHUNT_OHM (the VBIC model's operating point
    at 125 C comes out NaN without it, in the ECL bias, headroom and device-gallery decks), 1 pA a volt
    against the milliamperes of those circuits."""
    shunt = [f".option rshunt={HBT_SHUNT_OHM:g}"] if HBT.search(body + "".join(includes)) else []
    parts = [f"* {title}", corner.libraries(), f".temp {corner.temp_c}",
             f".option method={method}" + (" klu" if klu else ""), *shunt,
             *(f".option {o}" for o in options)]
    parts += [for_ngspice(text) for text in includes]
    # one thread a run: ngspice's default two OpenMP threads doubled the CPU time and gained no wall time
    # (the extracted CML ÷2 at 8 GHz: 2.3 s either way, 4.3 s of CPU against 2.5 s); the job slots count runs
    parts += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              control, ".endc", ".end"]
    return "\n".join(parts) + "\n"
