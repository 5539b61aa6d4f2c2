"""The `primitives` gallery: every primitive over a sweep, every terminal labelled.

Its schematic is written by hand in tests/cases/primitives/primitives.spice; net names are
<device><index>_<terminal>: n3_d is the drain of the fourth nmos, q0_e the emitter of the first npn."""
from __future__ import annotations

import gdstk

from . import primitives as prim
from .layout import Placement, Rect, bbox, pin, place, port, ports, rect
from .rules import rule

MOS_SWEEP = [  # (w_um, l_um, ng)
    (0.15, 0.13, 1), (0.3, 0.13, 2), (0.5, 0.13, 1), (0.6, 0.13, 4), (1.0, 0.13, 1), (2.0, 0.13, 2),
    (4.0, 0.13, 4), (10.0, 0.13, 4), (1.0, 0.5, 1), (2.0, 0.5, 2), (1.0, 1.0, 1), (10.0, 1.0, 4),
]
RPPD_SWEEP = [(0.5, 1.0), (0.5, 2.0), (0.5, 5.0), (0.5, 10.0), (1.0, 1.0), (1.0, 2.0), (1.0, 5.0), (1.0, 10.0)]
NPN_SWEEP = [1, 2, 4, 8]

GAP_UM = 3.0        # between devices in a row: clears NW.b1, LU and npnG2.d with room to spare
ROW_GAP_UM = 5.0
TAP_GAP_UM = 0.6    # tap Activ to device Activ


def _label_ports(top: gdstk.Cell, cell: gdstk.Cell, at: Placement, prefix: str, names: dict[str, str]) -> None:
    for terminal, net in names.items():
        p = port(cell, terminal, at)
        pin(top, p.layer, f"{prefix}_{net}", p.rect)


def _row(top: gdstk.Cell, y: float, items) -> float:
    """Place (builder) items left to right at height y; each builder returns the height it used."""
    x, height = 0.0, 0.0
    for build in items:
        width, h = build(top, x, y)
        x = round(x + width + GAP_UM, 3)
        height = max(height, h)
    return height


def _mos_item(kind: str, index: int, w: float, l: float, ng: int):
    def build(top: gdstk.Cell, x: float, y: float):
        dev = (prim.sg13_lv_nmos if kind == "n" else prim.sg13_lv_pmos)(w_um=w, l_um=l, ng=ng)
        tap = (prim.ptap1 if kind == "n" else prim.ntap1)()
        dbox, tbox = bbox(dev), bbox(tap)
        tap_at = Placement(x - tbox.x0, y)
        tap_rect = port(tap, "TIE", tap_at).rect
        # device Activ starts at -Cnt.c in its own frame
        dev_at = Placement(round(tap_rect.x1 + TAP_GAP_UM + rule("Cnt.c"), 3), y)
        place(top, tap, tap_at)
        place(top, dev, dev_at)
        prefix = f"{kind}{index}"
        _label_ports(top, dev, dev_at, prefix, {"D": "d", "G": "g", "S": "s"})
        if kind == "p":
            well = port(dev, "B", dev_at).rect.union(port(tap, "WELL", tap_at).rect)
            rect(top, "NWell", well)
            pin(top, "Metal1", f"{prefix}_w", tap_rect)
        elif index == 0:
            pin(top, "Metal1", "sub", tap_rect)
        used = dev_at.apply(dbox).x1 - x
        return round(used, 3), dbox.h
    return build


def _rppd_item(index: int, w: float, l: float):
    def build(top: gdstk.Cell, x: float, y: float):
        dev = prim.rppd(w_um=w, l_um=l)
        b = bbox(dev)
        at = place(top, dev, Placement(round(x - b.x0, 3), round(y - b.y0, 3)))
        _label_ports(top, dev, at, f"r{index}", {"PLUS": "p", "MINUS": "m"})
        return b.w, b.h
    return build


def _npn_item(index: int, nx: int):
    def build(top: gdstk.Cell, x: float, y: float):
        dev = prim.npn13G2(nx=nx)
        b = bbox(dev)
        at = place(top, dev, Placement(round(x - b.x0, 3), round(y - b.y0, 3)))
        _label_ports(top, dev, at, f"q{index}", {"C": "c", "B": "b", "E": "e"})
        return b.w, b.h
    return build


def primitives_gallery() -> gdstk.Cell:
    top = gdstk.Cell("primitives")
    y = 0.0
    for kind in ("n", "p"):
        h = _row(top, y, [_mos_item(kind, i, *s) for i, s in enumerate(MOS_SWEEP)])
        y = round(y + h + ROW_GAP_UM, 3)
    h = _row(top, y, [_rppd_item(i, *s) for i, s in enumerate(RPPD_SWEEP)])
    y = round(y + h + ROW_GAP_UM, 3)
    _row(top, y, [_npn_item(i, nx) for i, nx in enumerate(NPN_SWEEP)])
    return top
