"""Row-cell template: the kit's CoreSite row conventions, read from the kit's own views, and the
placement helpers that put knip.primitives devices into a 3.78 um row.

The row facts (site, rails, NWell band, the tap strips under both rails, the pSD bands, the contact
pitch on the rails, and how close the kit's cells bring their shapes to their boundary) are taken by
code from the kit's stdcell LEF and GDS, so a row cell abuts kit cells by construction; they are
conventions of the kit's library, not design rules, which still come from knip.rules."""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass

import gdstk

from . import primitives as prim
from .layout import Placement, Rect, pin, place, ports, rect, snap_up
from .rules import layer, rule

STDCELL = ("libs.ref", "sg13g2_stdcell")
REFERENCE_CELL = "sg13g2_inv_1"   # the smallest cell that shows every row feature


@dataclass(frozen=True)
class Band:
    y0: float
    y1: float


@dataclass(frozen=True)
class RowTemplate:
    site_w_um: float
    height_um: float
    vss_rail: Band            # Metal1, x over the whole cell
    vdd_rail: Band
    nwell: Band
    nwell_overhang_um: float  # beyond the cell boundary left and right
    ptap: Band                # Activ strip under VSS
    ntap: Band                # Activ strip under VDD (inside the NWell)
    ptap_psd: Band            # pSD over the VSS tap strip
    pmos_psd: Band            # pSD band of the PMOS half
    psd_overhang_um: float
    tap_cont_pitch_um: float
    tap_cont_offset_um: float
    halo_um: dict             # layer -> least distance of our shapes to the cell boundary


def _kit_text(*parts: str) -> str:
    from . import kit
    return kit.kit_file(*STDCELL, *parts).read_text()


@functools.cache
def kit_library() -> dict[str, gdstk.Cell]:
    from . import kit
    lib = gdstk.read_gds(str(kit.kit_file(*STDCELL, "gds", "sg13g2_stdcell.gds")))
    return {c.name: c for c in lib.cells}


def _boxes(cell: gdstk.Cell, layer_name: str) -> list[Rect]:
    lay, dt = layer(layer_name)
    return [Rect(*(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1])))
            for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def _full_width(boxes: list[Rect], x0: float, x1: float) -> list[Rect]:
    return sorted((b for b in boxes if b.x0 <= x0 + 1e-6 and b.x1 >= x1 - 1e-6), key=lambda b: b.y0)


def _halo(spacing_rules: dict[str, str], inner: Band) -> dict[str, float]:
    """Our clearance to the boundary per layer: half the spacing rule, more where some kit cell
    brings its own shapes (away from the rails) closer than that to its boundary."""
    kit_min = {name: float("inf") for name in spacing_rules}
    for cell in kit_library().values():
        boundary = _boxes(cell, "prBoundary.boundary")
        if len(boundary) != 1:
            continue
        b = boundary[0]
        window = gdstk.rectangle((b.x0 - 1, inner.y0), (b.x1 + 1, inner.y1))
        for name in spacing_rules:
            lay, dt = layer(name)
            shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
            for piece in gdstk.boolean(shapes, window, "and") if shapes else []:
                (px0, _), (px1, _) = piece.bounding_box()
                if px0 <= b.x0 + 1e-6 and px1 >= b.x1 - 1e-6:
                    continue   # a band across the whole cell abuts by design
                kit_min[name] = min(kit_min[name], px0 - b.x0, b.x1 - px1)
    return {name: snap_up(max(rule(r) / 2, rule(r) - kit_min[name])) for name, r in spacing_rules.items()}


@functools.cache
def template() -> RowTemplate:
    lef = _kit_text("lef", "sg13g2_stdcell.lef")
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef, re.S)
    site_w, height = float(site.group(1)), float(site.group(2))
    macro = re.search(rf"MACRO {REFERENCE_CELL}\b(.*?)END {REFERENCE_CELL}", lef, re.S).group(1)
    width = float(re.search(r"SIZE\s+([0-9.]+)", macro).group(1))

    def rail(pin_name: str) -> Band:
        body = re.search(rf"PIN {pin_name}\b(.*?)END {pin_name}", macro, re.S).group(1)
        rects = [tuple(map(float, m)) for m in re.findall(r"RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", body)]
        full = [r for r in rects if r[0] <= 0 and r[2] >= width]
        return Band(full[0][1], full[0][3])

    cell = kit_library()[REFERENCE_CELL]
    vss, vdd = rail("VSS"), rail("VDD")
    nwell = _boxes(cell, "NWell")[0]
    taps = _full_width(_boxes(cell, "Activ"), 0, width)
    psd = _full_width(_boxes(cell, "pSD"), 0, width)
    rail_cuts = sorted({c.x0 for c in _boxes(cell, "Cont") if c.y0 >= taps[0].y0 and c.y1 <= taps[0].y1})
    inner = Band(taps[0].y1, taps[-1].y0)
    halo = _halo({"Activ": "Act.b", "GatPoly": "Gat.b", "Metal1": "M1.b"}, inner)
    return RowTemplate(site_w, height, vss, vdd, Band(nwell.y0, nwell.y1), round(-nwell.x0, 4),
                       Band(taps[0].y0, taps[0].y1), Band(taps[-1].y0, taps[-1].y1),
                       Band(psd[0].y0, psd[0].y1), Band(psd[-1].y0, psd[-1].y1), round(-psd[0].x0, 4),
                       round(rail_cuts[1] - rail_cuts[0], 4), rail_cuts[0], halo)


def sites_for(width_um: float) -> float:
    t = template()
    n = int(-(-round(width_um / t.site_w_um, 6) // 1))
    return round(n * t.site_w_um, 4)


def frame(cell: gdstk.Cell, width_um: float) -> None:
    """Rails with their pins, tap strips contacted at the kit's pitch, pSD bands, the NWell band and
    the prBoundary: everything a row cell shares with its neighbours."""
    t = template()
    w = width_um
    if abs(round(w / t.site_w_um) * t.site_w_um - w) > 1e-6:
        raise ValueError(f"{cell.name}: width {w} um is not a multiple of the {t.site_w_um} um site")
    for name, band in (("VSS", t.vss_rail), ("VDD", t.vdd_rail)):
        r = rect(cell, "Metal1", Rect(0, band.y0, w, band.y1))
        pin(cell, "Metal1", name, r)
    for band in (t.ptap, t.ntap):
        rect(cell, "Activ", Rect(0, band.y0, w, band.y1))
        x = t.tap_cont_offset_um
        while x + rule("Cnt.a") <= w - t.tap_cont_offset_um + 1e-6:
            cy = round((band.y0 + band.y1) / 2 - rule("Cnt.a") / 2, 4)
            rect(cell, "Cont", Rect(round(x, 4), cy, round(x + rule("Cnt.a"), 4), round(cy + rule("Cnt.a"), 4)))
            x = round(x + t.tap_cont_pitch_um, 4)
    o = t.psd_overhang_um
    rect(cell, "pSD", Rect(-o, t.ptap_psd.y0, round(w + o, 4), t.ptap_psd.y1))
    rect(cell, "pSD", Rect(-o, t.pmos_psd.y0, round(w + o, 4), t.pmos_psd.y1))
    rect(cell, "NWell", Rect(-t.nwell_overhang_um, t.nwell.y0, round(w + t.nwell_overhang_um, 4), t.nwell.y1))
    rect(cell, "prBoundary.boundary", Rect(0, 0, w, t.height_um))


def _layer_box(cell: gdstk.Cell, layer_name: str, trans: Placement) -> Rect:
    boxes = [trans.apply(b) for b in _boxes(cell, layer_name)]
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


@dataclass(frozen=True)
class Device:
    """A placed transistor: its terminals in cell coordinates. `scol` is the source contact column
    (the source bar `s` runs between it and the rail or, for a stacked device, above the rail)."""
    kind: str
    d: Rect
    g: Rect
    s: Rect
    scol: Rect
    activ: Rect
    extent: Rect      # Activ, GatPoly and Metal1, for spacing to neighbours
    poly: Rect        # gate finger and its contact pad


def _source_column(cell: gdstk.Cell, trans: Placement, activ: Rect, d: Rect) -> Rect:
    cols = [trans.apply(b) for b in _boxes(cell, "Metal1")]
    inside = [c for c in cols if c.y0 <= activ.cy <= c.y1 and c.x1 < d.x0]
    return max(inside, key=lambda c: c.h)


def mos(cell: gdstk.Cell, kind: str, *, w_um: float, x_um: float, stacked: bool) -> Device:
    """Place one ng=1 device with its Activ starting at x_um. NMOS sit on VSS, PMOS (mirrored) hang
    from VDD. A rail device's source bar merges with its rail; a stacked device (source on an inner
    node) is moved off the rail by M1.b so its bar stays its own net."""
    t = template()
    dev = (prim.sg13_lv_nmos if kind == "n" else prim.sg13_lv_pmos)(w_um=w_um, l_um=rule("Gat.a1" if kind == "n" else "Gat.a2"))
    own = {p: v[0].rect for p, v in ports(dev).items()}
    activ0 = _layer_box(dev, "Activ", Placement())
    bar = own["S"]
    if kind == "n":
        lowest = max(t.ptap.y1 + rule("Act.b"), t.ptap.y1 + rule("Gat.d") + rule("Gat.c"),
                     t.ptap_psd.y1 + max(rule("pSD.d"), rule("pSD.j")),
                     t.vss_rail.y1 + rule("M1.b") + activ0.y0 - own["D"].y0)
        if stacked:
            lowest = max(lowest, t.vss_rail.y1 + rule("M1.b") + (activ0.y0 - bar.y0))
        trans = Placement(round(x_um - activ0.x0, 4), snap_up(lowest - activ0.y0))
    else:
        # mirrored about x: device y -> top - y; Activ top at the highest legal place
        highest = min(t.ntap.y0 - rule("Act.b"), t.ntap.y0 - rule("pSD.d1") - max(rule("pSD.c"), rule("pSD.i")),
                      t.ntap.y0 - rule("Gat.d") - rule("Gat.c"),
                      t.vdd_rail.y0 - rule("M1.b") + own["D"].y0 - activ0.y0)
        if stacked:
            highest = min(highest, t.vdd_rail.y0 - rule("M1.b") - (activ0.y0 - bar.y0))
        top = -snap_up(-(highest + activ0.y0))
        trans = Placement(round(x_um - activ0.x0, 4), top, mirror_x=True)
    placed = {p: trans.apply(r) for p, r in own.items()}
    activ = _layer_box(dev, "Activ", trans)
    nwell_edge = t.nwell.y0
    if kind == "n" and activ.y1 > nwell_edge - rule("NW.d") + 1e-6:
        raise ValueError(f"{cell.name}: nmos w={w_um} reaches {activ.y1} um, within NW.d of the NWell band")
    if kind == "p" and activ.y0 < nwell_edge + rule("NW.c") - 1e-6:
        raise ValueError(f"{cell.name}: pmos w={w_um} reaches {activ.y0} um, outside the NWell band by NW.c")
    place(cell, dev, trans)
    bar = placed["S"]
    if not stacked:   # the bar sits in or near the rail; join it whatever its offset for this width
        rail = t.vss_rail if kind == "n" else t.vdd_rail
        wire(cell, Rect(bar.x0, min(bar.y0, rail.y0), bar.x1, max(bar.y1, rail.y1)))
    poly = _layer_box(dev, "GatPoly", trans)
    extent = activ.union(poly).union(placed["G"]).union(placed["D"]).union(bar)
    return Device(kind, placed["D"], placed["G"], bar, _source_column(dev, trans, activ, placed["D"]), activ, extent, poly)


def wire(cell: gdstk.Cell, r: Rect) -> Rect:
    return rect(cell, "Metal1", r)


def hjump(cell: gdstk.Cell, a: Rect, b: Rect, y_um: float | None = None) -> Rect:
    """A horizontal Metal1 strap from shape a to shape b (a left of b), at y_um or in the middle of
    the height they share."""
    h = rule("M1.a")
    if y_um is None:
        lo, hi = max(a.y0, b.y0), min(a.y1, b.y1)
        if hi - lo < h - 1e-6:
            raise ValueError(f"{cell.name}: shapes {a} and {b} share less than M1.a in height")
        y_um = (lo + hi) / 2
    y0 = snap_up(y_um - h / 2)
    return wire(cell, Rect(min(a.x0, b.x0), y0, max(a.x1, b.x1), round(y0 + h, 4)))


def spine_w_um() -> float:
    """Vertical Metal1 that a via lands on without a notch: as wide as the via's Metal1 pad."""
    return max(rule("M1.a"), round(rule("V1.a") + 2 * rule("V1.c"), 4))


def vbar(cell: gdstk.Cell, x0_um: float, y0_um: float, y1_um: float) -> Rect:
    return wire(cell, Rect(x0_um, y0_um, round(x0_um + spine_w_um(), 4), y1_um))


def pad_bridge(cell: gdstk.Cell, p: Device, n: Device) -> None:
    """Poly pads of a PMOS over an NMOS on one gate net, closer than Gat.b: fill the gap so they are one shape."""
    gap = round(p.poly.y0 - n.poly.y1, 4)
    if 0 < gap < rule("Gat.b"):
        rect(cell, "GatPoly", Rect(max(p.poly.x0, n.poly.x0), n.poly.y1, min(p.poly.x1, n.poly.x1), p.poly.y0))


def via_pad_half_um() -> float:
    return round(rule("V1.a") / 2 + rule("V1.c1"), 4)


def gate_pair(cell: gdstk.Cell, p: Device, n: Device) -> Rect:
    """Join the gates of a PMOS over an NMOS: a Metal1 link between their straps and, when their
    poly pads come closer than Gat.b, GatPoly between the pads so they are one shape."""
    pad_bridge(cell, p, n)
    strap_gap = round(p.g.y0 - n.g.y1, 4)
    if strap_gap < rule("M1.b"):
        raise ValueError(f"{cell.name}: gate straps {n.g} and {p.g} are closer than M1.b; narrow the pair")
    return vbar(cell, max(p.g.x0, n.g.x0), n.g.y0, p.g.y1)


def via(cell: gdstk.Cell, x_um: float, y_um: float) -> Rect:
    """Metal1-Metal2 via with both enclosures (knip.primitives.via1_pad); returns its Metal2 pad."""
    return prim.via1_pad(cell, x_um, y_um)


def m2(cell: gdstk.Cell, a: Rect, b: Rect) -> Rect:
    """A horizontal Metal2 run joining two via pads at the same height."""
    return rect(cell, "Metal2", a.union(b))


def label_pin(cell: gdstk.Cell, name: str, r: Rect) -> None:
    pin(cell, "Metal1", name, r)


def mos_from(cell: gdstk.Cell, kind: str, *, w_um: float, left_um: float, stacked: bool) -> Device:
    """`mos` with the device's extent (not its Activ) starting at left_um."""
    probe = mos(gdstk.Cell("_probe"), kind, w_um=w_um, x_um=0.0, stacked=stacked)
    return mos(cell, kind, w_um=w_um, x_um=round(left_um - probe.extent.x0, 4), stacked=stacked)


def via_on(cell: gdstk.Cell, shape: Rect, y_um: float, x_um: float | None = None) -> Rect:
    """A via at height y_um over a Metal1 shape, with a Metal1 riser when y_um lies off the shape."""
    half = rule("M1.a") / 2
    x = round(shape.cx if x_um is None else x_um, 4)
    pad = via(cell, x, y_um)
    if y_um < shape.y0 or y_um > shape.y1:
        wire(cell, Rect(snap_up(x - half), min(shape.y1, y_um), round(snap_up(x - half) + rule("M1.a"), 4), max(shape.y0, y_um)))
    return pad


def abutment_array(name: str, rows: list[list[str]], ours: dict[str, gdstk.Cell]) -> gdstk.Cell:
    """Rows of cells side by side, kit cells by name and our cells from `ours`; odd rows are
    flipped about their shared rail, and a name ending in ':flip' is mirrored left to right."""
    from .views import boundary
    kit_cells = kit_library()
    top = gdstk.Cell(name)
    height = template().height_um
    for r, names in enumerate(rows):
        x = 0.0
        for item in names:
            base, _, how = item.partition(":")
            cell = ours[base] if base in ours else kit_cells[base]
            x0, _, x1, _ = boundary(cell)
            w = round(x1 - x0, 4)
            flip_row, flip_lr = r % 2 == 1, how == "flip"
            y = (r + 1) * height if flip_row else r * height
            origin_x = x + w if flip_lr else x
            rotation = math.pi if flip_lr else 0.0
            # x_reflection mirrors about x; with a half turn that is a mirror about y
            top.add(gdstk.Reference(cell, (origin_x, y), rotation=rotation, x_reflection=flip_row != flip_lr))
            x = round(x + w, 4)
    return top
