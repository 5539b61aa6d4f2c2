"""Small gdstk helpers shared by primitives, cells and the router: grid, rectangles, ports, labels."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from .rules import grid_um, layer

EPS = 1e-6


def on_grid(value_um: float) -> bool:
    g = grid_um()
    return abs(round(value_um / g) * g - value_um) < EPS


def snap_up(value_um: float) -> float:
    g = grid_um()
    return round(math.ceil(value_um / g - EPS) * g, 6)


def snap_down(value_um: float) -> float:
    g = grid_um()
    return round(math.floor(value_um / g + EPS) * g, 6)


def require_on_grid(what: str, value_um: float) -> None:
    if not on_grid(value_um):
        raise ValueError(f"{what} = {value_um} um is off the {grid_um()} um manufacturing grid")


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 6)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(round(self.x0 - dx, 6), round(self.y0 - dy, 6), round(self.x1 + dx, 6), round(self.y1 + dy, 6))

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(round(self.x0 + dx, 6), round(self.y0 + dy, 6), round(self.x1 + dx, 6), round(self.y1 + dy, 6))

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def rect(cell: gdstk.Cell, layer_name: str, r: Rect, port: str | None = None) -> Rect:
    """Draw r on a kit layer; a port name marks the shape as that terminal (kept in memory, not in GDS)."""
    for v in (r.x0, r.y0, r.x1, r.y1):
        require_on_grid(f"{cell.name}/{layer_name} edge", v)
    if r.x1 - r.x0 < EPS or r.y1 - r.y0 < EPS:
        raise ValueError(f"{cell.name}/{layer_name}: empty rectangle {r}")
    lay, dt = layer(layer_name)
    shape = gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=lay, datatype=dt)
    if port:
        shape.set_property("port", [port, layer_name])
    cell.add(shape)
    return r


def polygon(cell: gdstk.Cell, layer_name: str, points: list[tuple[float, float]]) -> None:
    for x, y in points:
        require_on_grid(f"{cell.name}/{layer_name} vertex", x)
        require_on_grid(f"{cell.name}/{layer_name} vertex", y)
    lay, dt = layer(layer_name)
    cell.add(gdstk.Polygon(points, layer=lay, datatype=dt))


def text(cell: gdstk.Cell, layer_name: str, string: str, x: float, y: float) -> None:
    lay, dt = layer(layer_name)
    cell.add(gdstk.Label(string, (x, y), layer=lay, texttype=dt))


def pin(cell: gdstk.Cell, metal: str, name: str, r: Rect) -> None:
    """A named pin: shape on <metal>.pin (LEF, DRC pin rules) and text on <metal>.text (what LVS reads)."""
    rect(cell, f"{metal}.pin", r)
    text(cell, f"{metal}.text", name, round(r.cx, 4), round(r.cy, 4))


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    rect: Rect


def ports(cell: gdstk.Cell, trans: "Placement | None" = None) -> dict[str, list[Port]]:
    """Terminal shapes of a generated cell (optionally as placed by `trans`)."""
    found: dict[str, list[Port]] = {}
    for poly in cell.polygons:
        prop = poly.get_property("port")
        if not prop:
            continue
        name, layer_name = (p.decode() if isinstance(p, bytes) else p for p in prop)
        (x0, y0), (x1, y1) = poly.bounding_box()
        r = Rect(round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))
        if trans is not None:
            r = trans.apply(r)
        found.setdefault(name, []).append(Port(name, layer_name, r))
    return found


def port(cell: gdstk.Cell, name: str, trans: "Placement | None" = None) -> Port:
    found = ports(cell, trans)
    if name not in found:
        raise KeyError(f"{cell.name} has no terminal {name!r}; it has {sorted(found)}")
    return found[name][0]


@dataclass(frozen=True)
class Placement:
    """Where a child sits: origin and an optional mirror about the x axis (row flip) or y axis."""
    x: float = 0.0
    y: float = 0.0
    mirror_x: bool = False   # y -> -y
    mirror_y: bool = False   # x -> -x

    def apply(self, r: Rect) -> Rect:
        xs = (-r.x1, -r.x0) if self.mirror_y else (r.x0, r.x1)
        ys = (-r.y1, -r.y0) if self.mirror_x else (r.y0, r.y1)
        return Rect(round(xs[0] + self.x, 6), round(ys[0] + self.y, 6), round(xs[1] + self.x, 6), round(ys[1] + self.y, 6))

    def reference(self, cell: gdstk.Cell) -> gdstk.Reference:
        rotation = math.pi if (self.mirror_x and self.mirror_y) else 0.0
        reflect = self.mirror_x != self.mirror_y
        if self.mirror_y and not self.mirror_x:
            rotation = math.pi   # mirror about y = rotate 180 then reflect about x
        return gdstk.Reference(cell, (self.x, self.y), rotation=rotation, x_reflection=reflect)


def place(parent: gdstk.Cell, child: gdstk.Cell, at: Placement) -> Placement:
    parent.add(at.reference(child))
    return at


def bbox(cell: gdstk.Cell) -> Rect:
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Rect(round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))


def cut_array(span: Rect, size_um: float, space_um: float, space_big_um: float | None = None,
              big_after: int | None = None) -> list[Rect]:
    """Centred array of square cuts inside `span` (already shrunk by the enclosure).

    A cut array larger than `big_after` in both directions needs the wider space (Cnt.b1, V1.b1)."""
    def count(length: float, space: float) -> int:
        return max(0, int(math.floor((length - size_um) / (size_um + space) + EPS)) + 1) if length >= size_um - EPS else 0

    space = space_um
    nx, ny = count(span.w, space), count(span.h, space)
    if space_big_um is not None and big_after is not None and nx > big_after and ny > big_after:
        space = space_big_um
        nx, ny = count(span.w, space), count(span.h, space)
    if nx == 0 or ny == 0:
        return []
    pitch = size_um + space
    x_start = snap_down(span.x0 + (span.w - (nx * size_um + (nx - 1) * space)) / 2)
    y_start = snap_down(span.y0 + (span.h - (ny * size_um + (ny - 1) * space)) / 2)
    return [Rect(round(x_start + i * pitch, 6), round(y_start + j * pitch, 6),
                 round(x_start + i * pitch + size_um, 6), round(y_start + j * pitch + size_um, 6))
            for i in range(nx) for j in range(ny)]


def write_gds(top: gdstk.Cell, path, extra: list[gdstk.Cell] = ()) -> None:
    """Write `top` and everything it references; the file appears whole or not at all."""
    from pathlib import Path
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("knip", unit=1e-6, precision=1e-9)
    seen = set()
    for cell in [top, *extra, *top.dependencies(True)]:
        if cell.name not in seen:
            seen.add(cell.name)
            lib.add(cell)
    import os
    import tempfile
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
    os.close(fd)
    lib.write_gds(tmp)
    os.replace(tmp, path)
