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
    lef: Callable[[str], str] | None = None      # the defining module's lef_text, if the cell has a LEF view
    module: object = None                        # the defining module (None for the gallery)

    @property
    def gds(self) -> Path:
        return BUILD / "gds" / f"{self.name}.gds"

    def netlist(self) -> str:
        """The hand-written schematic with every KNIP cell it calls appended (for LVS and benches)."""
        text = self.schematic.read_text()
        seen = {self.name.lower()}
        for called in _called_cells(text):
            if called.lower() not in seen and called in names():
                seen.add(called.lower())
                text += "\n" + entry(called).netlist()
        return text


def _entries() -> dict[str, Entry]:
    entries = {"primitives": Entry("primitives", gallery.primitives_gallery,
                                   ROOT / "tests" / "cases" / "primitives" / "primitives.spice")}
    for info in pkgutil.iter_modules(cells_pkg.__path__):
        module = importlib.import_module(f"{cells_pkg.__name__}.{info.name}")
        for name, build in getattr(module, "CELLS", {}).items():
            if name in entries:
                raise ValueError(f"cell {name} is defined twice (again in knip.cells.{info.name})")
            entries[name] = Entry(name, build, CELLS / name / f"{name}.spice", getattr(module, "lef_text", None), module)
    return entries


def _called_cells(text: str) -> list[str]:
    from .netlist import logical_lines
    found = []
    for line in logical_lines(text):
        words = [w for w in line.split() if "=" not in w]
        if words[0][0].upper() == "X" and len(words) > 2:
            found.append(words[-1])
    return found


def names() -> list[str]:
    return list(_entries())


def entry(name: str) -> Entry:
    entries = _entries()
    if name not in entries:
        raise KeyError(f"unknown cell {name!r}; KNIP has: {', '.join(entries)}")
    return entries[name]


def module_of(name: str):
    return entry(name).module


def cell_dir(name: str) -> Path:
    return CELLS / name
