"""KLayout XOR of our cells against every kit standard cell on diffusion, poly and Metal1.

A cell counts as a copy of a kit cell when, aligned at their prBoundary origins, the XOR of Activ,
GatPoly and Metal1 is empty on all three layers, for our cell as drawn, mirrored left to right, flipped
upside down or turned half round (a copy placed in another orientation is still a copy)."""
from __future__ import annotations

import functools

import gdstk

from . import kit
from .rules import layer
from .views import boundary

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(cell: gdstk.Cell) -> tuple[dict[str, "object"], "object"]:
    """Each layer's merged region with the prBoundary's lower left at the origin, and the boundary box."""
    import klayout.db as kdb
    flat = cell.copy(cell.name + "_xor").flatten()
    try:        # its own prBoundary, else the one it places (a kit cell wrapped under another name)
        x0, y0, x1, y1 = boundary(cell)
    except ValueError:
        try:
            x0, y0, x1, y1 = boundary(flat)
        except ValueError:
            (x0, y0), (x1, y1) = cell.bounding_box()
    out = {}
    for name in LAYERS:
        lay, dt = layer(name)
        region = kdb.Region()
        for p in flat.polygons:
            if (p.layer, p.datatype) == (lay, dt):
                region.insert(kdb.Polygon([kdb.Point(round((x - x0) * 1000), round((y - y0) * 1000)) for x, y in p.points]))
        out[name] = region.merged()
    return out, kdb.Box(0, 0, round((x1 - x0) * 1000), round((y1 - y0) * 1000))


def _orientations(regions: dict, box) -> list[dict]:
    """The regions as drawn, mirrored about the vertical and the horizontal axis and turned by 180
    degrees, each moved back so that its boundary's lower left is the origin."""
    import klayout.db as kdb
    out = []
    for t in (kdb.Trans.R0, kdb.Trans.M90, kdb.Trans.M0, kdb.Trans.R180):
        turned = kdb.Trans(t) * box
        move = kdb.Trans(-turned.left, -turned.bottom) * kdb.Trans(t)
        out.append({name: r.transformed(move) for name, r in regions.items()})
    return out


@functools.cache
def kit_cells() -> dict[str, dict]:
    gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    return {c.name: _regions(c)[0] for c in gdstk.read_gds(str(gds)).cells}


def equal_kit_cells(cell: gdstk.Cell) -> list[str]:
    """Names of the kit cells whose diffusion, poly and Metal1 XOR to nothing against `cell` in any of
    its four orientations."""
    variants = _orientations(*_regions(cell))
    return [name for name, theirs in kit_cells().items()
            if any(all((ours[l] ^ theirs[l]).is_empty() for l in LAYERS) for ours in variants)]
