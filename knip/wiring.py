"""Hand wiring inside a cell: Metal1/Metal2 wires and Via1 stacks, sized from the rules."""
from __future__ import annotations

import gdstk

from .layout import Rect, rect
from .rules import rule


def wire(cell: gdstk.Cell, layer_name: str, x0: float, y0: float, x1: float, y1: float,
         width_um: float | None = None) -> Rect:
    """A straight wire from (x0, y0) to (x1, y1) (horizontal or vertical), centre-line coordinates."""
    metal = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3"}[layer_name]
    w = width_um or rule(f"{metal}.a")
    h = w / 2
    if abs(y0 - y1) < 1e-9:
        r = Rect(round(min(x0, x1) - h, 6), round(y0 - h, 6), round(max(x0, x1) + h, 6), round(y0 + h, 6))
    elif abs(x0 - x1) < 1e-9:
        r = Rect(round(x0 - h, 6), round(min(y0, y1) - h, 6), round(x0 + h, 6), round(max(y0, y1) + h, 6))
    else:
        raise ValueError(f"{cell.name}: wire ({x0},{y0})-({x1},{y1}) is not straight")
    return rect(cell, layer_name, r)


def via12(cell: gdstk.Cell, x: float, y: float, *, m1_along_x: bool = False) -> Rect:
    """Via1 at (x, y) with its Metal1 and Metal2 enclosures; the end enclosure of Metal1 runs along y
    unless m1_along_x. Returns the Metal2 landing."""
    h = rule("V1.a") / 2
    via = Rect(round(x - h, 6), round(y - h, 6), round(x + h, 6), round(y + h, 6))
    rect(cell, "Via1", via)
    side, end = rule("V1.c"), rule("V1.c1")
    rect(cell, "Metal1", via.grow(end, side) if m1_along_x else via.grow(side, end))
    return rect(cell, "Metal2", via.grow(rule("M2.c1"), rule("M2.c")))


def via12_m2_vertical(cell: gdstk.Cell, x: float, y: float) -> Rect:
    """Via1 whose Metal2 end enclosure runs along y (for a vertical Metal2 wire)."""
    h = rule("V1.a") / 2
    via = Rect(round(x - h, 6), round(y - h, 6), round(x + h, 6), round(y + h, 6))
    rect(cell, "Via1", via)
    rect(cell, "Metal1", via.grow(rule("V1.c"), rule("V1.c1")))
    return rect(cell, "Metal2", via.grow(rule("M2.c"), rule("M2.c1")))


def bar_to_lane(cell: gdstk.Cell, bar: Rect, lane_x: float, y_to: float) -> None:
    """Take a Metal2 bar (a device's joined drains) sideways to a vertical Metal1 lane at lane_x, and
    the lane on to y_to: the bar is extended to the lane, a Via1 drops to Metal1 there."""
    reach = rule("V1.a") / 2 + rule("M2.c1")
    rect(cell, "Metal2", Rect(round(min(bar.x0, lane_x - reach), 6), bar.y0, round(max(bar.x1, lane_x + reach), 6), bar.y1))
    via12(cell, lane_x, round(bar.cy, 6))
    wire(cell, "Metal1", lane_x, round(bar.cy, 6), lane_x, y_to)
