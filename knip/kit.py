"""Where the kit and its tools are, checked once with one clear message per missing piece."""
from __future__ import annotations

import contextlib
import functools
import os
import random
import shutil
from pathlib import Path

PDK = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ROOT / "cells"

TOOLS = {
    "klayout": "KLayout (the kit's DRC/LVS run it as `klayout -b`)",
    "magic": "Magic VLSI (extraction with the kit's magicrc)",
    "netgen": "Netgen (LVS of Magic netlists)",
    "ngspice": "ngspice 45 or newer with OSDI (the kit's PSP/VBIC models)",
    "iverilog": "Icarus Verilog (the cells' behavioural models)",
    "openroad": "OpenROAD (placement and routing of the row-cell block)",
    "sta": "OpenSTA (timing against our Liberty)",
}


class KitError(RuntimeError):
    """The kit or a tool the project needs is missing."""


def force_pdk_env() -> None:
    """The shell default names another kit; every tool we start must see ours."""
    os.environ["PDK"] = PDK
    if "PDK_ROOT" in os.environ:
        os.environ["PDK_ROOT"] = str(Path(os.environ["PDK_ROOT"]))


@functools.cache
def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 "
                       "(the IHP-Open-PDK checkout, e.g. `export PDK_ROOT=/path/to/IHP-Open-PDK`).")
    path = Path(root) / PDK
    if not (path / "libs.tech").is_dir():
        raise KitError(f"$PDK_ROOT/{PDK}/libs.tech not found (PDK_ROOT={root}): "
                       "install the IHP SG13G2 open PDK there.")
    force_pdk_env()
    return path


def kit_file(*parts: str) -> Path:
    path = kit_dir().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: $PDK_ROOT/{PDK}/{'/'.join(parts)}")
    return path


def eda_python() -> str:
    """The Python that runs the kit's run_drc.py and run_lvs.py (it needs klayout, docopt, pandas)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not shutil.which(exe):
        raise KitError("PYTHON_EXE is not set to a Python with the klayout, docopt and pandas modules; "
                       "the kit's run_drc.py/run_lvs.py need it (e.g. `export PYTHON_EXE=/opt/eda/bin/python3`).")
    return exe


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"`{name}` is not on PATH: install {TOOLS.get(name, name)}.")
    return path


def check_all() -> list[str]:
    """Every missing piece, one line each (empty when the machine is ready)."""
    from . import spec
    problems = []
    for check in (kit_dir, eda_python, spec.load, *(functools.partial(tool, t) for t in TOOLS)):
        try:
            check()
        except (KitError, spec.SpecError) as err:
            problems.append(str(err))
    return problems


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms" / PDK).is_dir():
        raise KitError("FLOW_HOME must point at OpenROAD-flow-scripts' flow/ folder with the ihp-sg13g2 platform.")
    return Path(home)


def job_slots() -> int:
    """How many tool processes may run at once on this machine, across every process of the project
    (pytest-xdist workers, thread pools): KNIP_JOBS, else the number of cores this process may use."""
    value = os.environ.get("KNIP_JOBS") or str(len(os.sched_getaffinity(0)))   # taskset narrows it
    if not value.isdigit() or int(value) < 1:
        raise KitError(f"KNIP_JOBS must be a positive whole number, not {value!r}")
    return int(value)


@contextlib.contextmanager
def cpu_slots(count: int = 1):
    """Hold `count` of the machine's job slots (lock files under build/.slots, or KNIP_SLOT_DIR) while
    a tool runs.

    Every test worker and every thread pool starts its simulations through here, so the machine runs
    at most job_slots() tools at once instead of one per thread of every worker; a tool wanting more
    cores than there are slots gets them all."""
    import fcntl
    import time
    total = job_slots()
    count = max(1, min(count, total))
    folder = Path(os.environ.get("KNIP_SLOT_DIR") or BUILD / ".slots")
    folder.mkdir(parents=True, exist_ok=True)
    held: list = []
    try:
        if count > 1:
            # one multi-slot job gathers at a time, keeping what it takes: no two of them deadlock,
            # and single-slot jobs cannot starve it
            gate = open(folder / "gather", "a")
            fcntl.flock(gate, fcntl.LOCK_EX)
            held.append(gate)
        taken = 0
        while taken < count:
            for i in range(total):
                f = open(folder / f"slot{i}", "a")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    f.close()
                    continue
                held.append(f)
                taken += 1
                if taken == count:
                    break
            if taken < count:
                time.sleep(0.05 + 0.1 * random.random())
        yield
    finally:
        for f in held:
            f.close()


@contextlib.contextmanager
def file_lock(path: Path):
    """Exclusive across processes (pytest-xdist workers) for work that writes a shared folder."""
    import fcntl
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        yield


def run(cmd: list[str], *, cwd: Path, log: Path, timeout_s: float = 3600, env: dict | None = None,
        cores: int = 1) -> int:
    """Run a tool with the kit environment, its output kept in `log`; returns the exit code.

    The tool waits for `cores` job slots first (cpu_slots); the timeout counts from its start.
    Callers decide what the code means (the kit's LVS and netgen return 0 on a mismatch)."""
    import subprocess
    kit_dir()
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, PDK=PDK, **(env or {}))
    with cpu_slots(cores), open(log, "w") as out:
        try:
            proc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=full_env, timeout=timeout_s)
        except FileNotFoundError as err:
            raise KitError(f"cannot start {cmd[0]}: {err}") from err
        except subprocess.TimeoutExpired as err:
            raise KitError(f"{Path(cmd[0]).name} did not finish within {timeout_s:.0f} s (log: {log})") from err
    return proc.returncode
