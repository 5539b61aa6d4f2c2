"""Damaged copies of a layout, for tests that prove a check can fail.

Each function reads a GDS, changes one thing and writes a new GDS; it raises if the thing to damage
is not found, so a test can never pass on an undamaged copy."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .rules import layer


class NothingToDamage(LookupError):
    pass


def _load(gds: Path) -> tuple[gdstk.Library, dict[str, gdstk.Cell]]:
    lib = gdstk.read_gds(str(gds))
    return lib, {c.name: c for c in lib.cells}


def _save(lib: gdstk.Library, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def _shapes(cell: gdstk.Cell, layer_name: str) -> list[gdstk.Polygon]:
    lay, dt = layer(layer_name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def add_rect(gds: Path, out: Path, cell: str, layer_name: str, x0: float, y0: float, x1: float, y1: float) -> Path:
    lib, cells = _load(gds)
    lay, dt = layer(layer_name)
    cells[cell].add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    return _save(lib, out)


def remove_shapes(gds: Path, out: Path, cell: str, layer_name: str, inside: tuple[float, float, float, float]) -> Path:
    """Delete every shape of `layer_name` in `cell` whose bounding box lies inside `inside`."""
    lib, cells = _load(gds)
    x0, y0, x1, y1 = inside
    doomed = [p for p in _shapes(cells[cell], layer_name)
              if (lambda b: b[0][0] >= x0 - 1e-6 and b[0][1] >= y0 - 1e-6 and b[1][0] <= x1 + 1e-6 and b[1][1] <= y1 + 1e-6)(p.bounding_box())]
    if not doomed:
        raise NothingToDamage(f"no {layer_name} shape of {cell} inside {inside}")
    cells[cell].remove(*doomed)
    return _save(lib, out)


def narrow_shape(gds: Path, out: Path, cell: str, layer_name: str, width_um: float, by_um: float) -> Path:
    """Narrow the first shape of `layer_name` whose x-width is `width_um` by `by_um` (its right edge moves in)."""
    lib, cells = _load(gds)
    for p in _shapes(cells[cell], layer_name):
        (bx0, by0), (bx1, by1) = p.bounding_box()
        if abs((bx1 - bx0) - width_um) < 1e-6 and len(p.points) == 4:
            cells[cell].remove(p)
            lay, dt = layer(layer_name)
            cells[cell].add(gdstk.rectangle((bx0, by0), (bx1 - by_um, by1), layer=lay, datatype=dt))
            return _save(lib, out)
    raise NothingToDamage(f"no {width_um} um wide {layer_name} rectangle in {cell}")


def swap_labels(gds: Path, out: Path, cell: str, first: str, second: str) -> Path:
    lib, cells = _load(gds)
    labels = {lab.text: lab for lab in cells[cell].labels if lab.text in (first, second)}
    if set(labels) != {first, second}:
        raise NothingToDamage(f"{cell} lacks label {first} or {second}")
    labels[first].text, labels[second].text = second, first
    return _save(lib, out)
