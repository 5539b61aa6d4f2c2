"""Every layout KNIP builds, found by name: its generator and its hand-written schematic."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import gdstk

import importlib
import pkgutil

from . import cells as cells_pkg
from . import gallery
from .kit import BUILD, CELLS, ROOT


@dataclass(frozen=True)
class Entry:
    name: str
    build: Callable[[], gdstk.Cell]
    schematic: Path

    @property
    def gds(self) -> Path:
        return BUILD / "gds" / f"{self.name}.gds"


def _entries() -> dict[str, Entry]:
    entries = {"primitives": Entry("primitives", gallery.primitives_gallery,
                                   ROOT / "tests" / "cases" / "primitives" / "primitives.spice")}
    for info in pkgutil.iter_modules(cells_pkg.__path__):
        module = importlib.import_module(f"{cells_pkg.__name__}.{info.name}")
        for name, build in getattr(module, "CELLS", {}).items():
            if name in entries:
                raise ValueError(f"cell {name} is defined twice (again in knip.cells.{info.name})")
            entries[name] = Entry(name, build, CELLS / name / f"{name}.spice")
    return entries


def names() -> list[str]:
    return list(_entries())


def entry(name: str) -> Entry:
    entries = _entries()
    if name not in entries:
        raise KeyError(f"unknown cell {name!r}; KNIP has: {', '.join(entries)}")
    return entries[name]


def cell_dir(name: str) -> Path:
    return CELLS / name
