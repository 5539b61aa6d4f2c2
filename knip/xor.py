"""KLayout XOR of our cells against every kit standard cell on diffusion, poly and Metal1.

A cell counts as a copy of a kit cell when, aligned at their prBoundary origins, the XOR of Activ,
GatPoly and Metal1 is empty on all three layers."""
from __future__ import annotations

import functools

import gdstk

from . import kit
from .rules import layer
from .views import boundary

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(cell: gdstk.Cell) -> dict[str, "object"]:
    import klayout.db as kdb
    try:
        x0, y0, _, _ = boundary(cell)
    except ValueError:
        (x0, y0), _ = cell.bounding_box()
    flat = cell.copy(cell.name + "_xor").flatten()
    out = {}
    for name in LAYERS:
        lay, dt = layer(name)
        region = kdb.Region()
        for p in flat.polygons:
            if (p.layer, p.datatype) == (lay, dt):
                region.insert(kdb.Polygon([kdb.Point(round((x - x0) * 1000), round((y - y0) * 1000)) for x, y in p.points]))
        out[name] = region.merged()
    return out


@functools.cache
def kit_cells() -> dict[str, dict]:
    gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    return {c.name: _regions(c) for c in gdstk.read_gds(str(gds)).cells}


def equal_kit_cells(cell: gdstk.Cell) -> list[str]:
    """Names of the kit cells whose diffusion, poly and Metal1 XOR to nothing against `cell`."""
    ours = _regions(cell)
    return [name for name, theirs in kit_cells().items()
            if all((ours[l] ^ theirs[l]).is_empty() for l in LAYERS)]
