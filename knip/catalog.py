"""Every layout KNIP builds, found by name: its generator and its hand-written schematic."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import gdstk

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
