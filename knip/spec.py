"""The project's specification, ../shared/spec/knip.toml beside the repository (or $KNIP_SPEC): cell
names, corners, limits and targets are read from it, never copied into the project."""
from __future__ import annotations

import functools
import os
import tomllib
from pathlib import Path

from .kit import ROOT

DEFAULT_PATH = ROOT.parent / "shared" / "spec" / "knip.toml"


class SpecError(RuntimeError):
    """The specification is missing or does not hold what the project reads from it."""


def path() -> Path:
    return Path(os.environ.get("KNIP_SPEC") or DEFAULT_PATH)


@functools.cache
def _load(where: str) -> dict:
    p = Path(where)
    if not p.is_file():
        raise SpecError(f"the KNIP specification {p} is missing: clone the project beside ../shared "
                        "(shared/spec/knip.toml) or point $KNIP_SPEC at it")
    with open(p, "rb") as f:
        return tomllib.load(f)


def load() -> dict:
    return _load(str(path()))


def corner_table(name: str) -> dict:
    """One [corners.<name>] section: mos, hbt, res, temp_c, supply_scale (and liberty for the Liberty corners)."""
    corners = load().get("corners", {})
    if name not in corners:
        raise KeyError(f"unknown corner {name!r}; the spec ({path()}) has {', '.join(corners)}")
    return corners[name]


def corner_set(which: str) -> list[str]:
    """[corner_sets].<which>: default (every figure), liberty, extra (`make corners`)."""
    sets = load().get("corner_sets", {})
    if which not in sets:
        raise KeyError(f"unknown corner set {which!r}; the spec has {', '.join(sets)}")
    return list(sets[which])


def baseline() -> dict:
    return load()["baseline"]


def checks() -> dict:
    return load()["checks"]
