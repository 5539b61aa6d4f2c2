"""Where the kit and its tools are, checked once with one clear message per missing piece."""
from __future__ import annotations

import functools
import os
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
    problems = []
    for check in (kit_dir, eda_python, *(functools.partial(tool, t) for t in TOOLS)):
        try:
            check()
        except KitError as err:
            problems.append(str(err))
    return problems


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms" / PDK).is_dir():
        raise KitError("FLOW_HOME must point at OpenROAD-flow-scripts' flow/ folder with the ihp-sg13g2 platform.")
    return Path(home)


def run(cmd: list[str], *, cwd: Path, log: Path, timeout_s: float = 3600, env: dict | None = None) -> int:
    """Run a tool with the kit environment, its output kept in `log`; returns the exit code.

    Callers decide what the code means (the kit's LVS and netgen return 0 on a mismatch)."""
    import subprocess
    kit_dir()
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, PDK=PDK, **(env or {}))
    with open(log, "w") as out:
        try:
            proc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=full_env, timeout=timeout_s)
        except FileNotFoundError as err:
            raise KitError(f"cannot start {cmd[0]}: {err}") from err
        except subprocess.TimeoutExpired as err:
            raise KitError(f"{Path(cmd[0]).name} did not finish within {timeout_s:.0f} s (log: {log})") from err
    return proc.returncode
