"""Shared steps of the CML tests: build a cell, write its GDS and LVS netlist, locate damage sites."""
import os

import gdstk

from knip import catalog, layout
from knip.rules import layer
from knip.template import TEMPLATE as T


def built(name, build_dir):
    """The cell's GDS and LVS netlist in a folder of this worker's own (tests of one module may run in
    several pytest-xdist workers at once)."""
    e = catalog.entry(name)
    build_dir = build_dir / f"worker{os.getpid()}"
    build_dir.mkdir(parents=True, exist_ok=True)
    gds = build_dir / f"{name}.gds"
    layout.write_gds(e.build(), gds)
    netlist = build_dir / f"{name}_schematic.spice"
    netlist.write_text(e.netlist())
    return gds, netlist


def vias_on_track(gds, cell_name: str, y_um: float) -> tuple[float, float, float, float]:
    """Box around every Via1 of `cell_name` centred on the Metal2 track at y_um."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell_name)
    vias = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer("Via1")
            and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y_um) < 1e-6]
    assert vias, f"no Via1 on y = {y_um} in {cell_name}"
    return (min(v[0][0] for v in vias) - 1e-3, y_um - 0.2, max(v[1][0] for v in vias) + 1e-3, y_um + 0.2)


def latch_pair_drain_vias(gds, latch: str) -> list[tuple[float, float, float, float]]:
    """Boxes holding the Via1s that join the cross-coupled pair's drains (MLB, MLA: the two rightmost
    row-2 devices) to the Q/QB lines."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == latch)
    row2 = sorted((r for r in cell.references if r.cell.name.endswith("_strips")), key=lambda r: r.origin[0])
    assert len(row2) == 4, [r.cell.name for r in row2]
    boxes = []
    for ref in row2[2:]:
        (x0, y0), (x1, y1) = ref.bounding_box()
        boxes.append((x0, y0 + 0.3, x1, y1 - 0.3))
    return boxes


VB_Y = T.vb_y_um
