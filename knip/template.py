"""The differential slice template: every CML, ECL and bias slice is drawn on it, so any two abut.

All numbers live here; README.md's template table is generated from `readme_table()` and a test
checks they agree. Geometry that depends on the kit (widths, enclosures) comes from knip.rules."""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from . import primitives as prim
from .layout import Placement, Rect, pin, place, rect, snap_up
from .rules import rule


@dataclass(frozen=True)
class SliceTemplate:
    track_pitch_um: float = 0.42          # Metal2, horizontal
    column_pitch_um: float = 0.48         # Metal3, vertical (router branches)
    column_offset_um: float = 0.24        # first Metal3 column centre from the slice's left edge
    height_tracks: int = 30               # slice height = 30 x 0.42 = 12.60 um
    width_quantum_um: float = 0.96        # slice widths are multiples of this
    rail_width_um: float = 0.60           # VSS (y = 0) and VDD (y = height) Metal1 rails, centred on the edge
    vb_track: int = 2                     # VB: Metal2 track 2 (y = 0.84 um), full width, never on a rail
    pin_track: int = 27                   # signal pins: Metal2 pads centred on track 27 (y = 11.34 um)
    tap_pitch_um: float = 0.96            # ptap1 under the VSS rail, centres at 0.48 + k x 0.96 um
    tap_offset_um: float = 0.48
    edge_keepout_um: float = 0.36         # devices and signal metal stay this far from the left/right edge

    @property
    def height_um(self) -> float:
        return round(self.height_tracks * self.track_pitch_um, 6)

    def track_y(self, track: int) -> float:
        return round(track * self.track_pitch_um, 6)

    def column_x(self, column: int) -> float:
        return round(self.column_offset_um + column * self.column_pitch_um, 6)

    @property
    def vb_y_um(self) -> float:
        return self.track_y(self.vb_track)

    @property
    def pin_y_um(self) -> float:
        return self.track_y(self.pin_track)

    @property
    def tap_side_um(self) -> float:
        return prim.tap_min_side_um("ptap1")

    @property
    def pin_pad(self) -> tuple[float, float]:
        """Signal pin pad (width, height): Metal2 at minimum width, tall enough for Mn.d and a Via2 landing."""
        w = rule("M2.a")
        return w, snap_up(max(rule("M2.d") / w, rule("V2.a") + 2 * rule("V2.c1")))


TEMPLATE = SliceTemplate()


def readme_table(t: SliceTemplate = TEMPLATE) -> str:
    pad_w, pad_h = t.pin_pad
    rows = [
        ("height", f"{t.height_um:.2f} um = {t.height_tracks} x {t.track_pitch_um} um Metal2 tracks"),
        ("width", f"a multiple of {t.width_quantum_um} um"),
        ("VSS / VDD rails", f"Metal1, {t.rail_width_um:.2f} um wide, centred on y = 0 / y = {t.height_um:.2f} um"),
        ("VB", f"Metal2 track {t.vb_track} (y = {t.vb_y_um:.2f} um), {rule('M2.a'):.2f} um wide, across the whole slice"),
        ("signal pins", f"Metal2 pads {pad_w:.2f} x {pad_h:.2f} um centred on track {t.pin_track} (y = {t.pin_y_um:.2f} um), "
                        f"on Metal3 columns x = {t.column_offset_um:.2f} + k x {t.column_pitch_um:.2f} um; true left of complement in adjacent columns"),
        ("ptap1", f"{t.tap_side_um:.2f} um square, centred on y = 0 under the VSS rail, at x = {t.tap_offset_um:.2f} + k x {t.tap_pitch_um:.2f} um"),
        ("ntap1 / NWell", "none: the slices hold no PMOS"),
        ("pSD", f"only in the taps (y = +-{t.tap_side_um / 2 + rule('pSD.c1'):.2f} um), rppd heads and npn13G2 rings"),
        ("edge keep-out", f"{t.edge_keepout_um:.2f} um from the left/right edge for devices and signal metal"),
        ("Metal3", "none inside slices: reserved for the channel router's vertical branches"),
        ("channel", f"above the row: Metal2 trunks on tracks {t.height_tracks + 1}, {t.height_tracks + 2}, ... (y = k x {t.track_pitch_um} um), Metal3 branches on the columns"),
    ]
    lines = ["| template | value |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows]
    return "\n".join(lines)


def slice_frame(name: str, width_um: float, t: SliceTemplate = TEMPLATE, *, vb: bool = True) -> gdstk.Cell:
    """An empty slice: prBoundary, VSS/VDD rails with their taps, the VB track; pins VDD, VSS (and VB)."""
    quanta = width_um / t.width_quantum_um
    if width_um <= 0 or abs(quanta - round(quanta)) > 1e-6:
        raise ValueError(f"slice {name}: width {width_um} um is not a positive multiple of {t.width_quantum_um} um")
    cell = gdstk.Cell(name)
    h, half = t.height_um, t.rail_width_um / 2
    rect(cell, "prBoundary.boundary", Rect(0, 0, width_um, h))
    vss = rect(cell, "Metal1", Rect(0, -half, width_um, half))
    vdd = rect(cell, "Metal1", Rect(0, round(h - half, 6), width_um, round(h + half, 6)))
    pin(cell, "Metal1", "VSS", vss)
    pin(cell, "Metal1", "VDD", vdd)
    tap = prim.ptap1()
    side = t.tap_side_um
    x = t.tap_offset_um
    while x + side / 2 <= width_um + 1e-6:
        place(cell, tap, Placement(round(x - side / 2, 6), round(-side / 2, 6)))
        x = round(x + t.tap_pitch_um, 6)
    track = Rect(0, round(t.vb_y_um - rule("M2.a") / 2, 6), width_um, round(t.vb_y_um + rule("M2.a") / 2, 6))
    rect(cell, "Metal2", track)
    if vb:
        pin(cell, "Metal2", "VB", track)
    return cell


def signal_pin(cell: gdstk.Cell, name: str, column: int, t: SliceTemplate = TEMPLATE) -> Rect:
    """A signal pin pad on the pin track at a Metal3 column."""
    w, h = t.pin_pad
    x, y = t.column_x(column), t.pin_y_um
    pad = Rect(round(x - w / 2, 6), round(y - h / 2, 6), round(x + w / 2, 6), round(y + h / 2, 6))
    rect(cell, "Metal2", pad, port=name)
    pin(cell, "Metal2", name, pad)
    return pad


def is_slice(cell: gdstk.Cell, t: SliceTemplate = TEMPLATE) -> bool:
    """One slice: its prBoundary is the template's row."""
    return on_template(cell, t) and abs(_boundary_or_none(cell)[3] - t.height_um) < 1e-6


def on_template(cell: gdstk.Cell, t: SliceTemplate = TEMPLATE) -> bool:
    """A slice, or a block of slices with its channel above (the dividers): prBoundary from the origin,
    at least one row high."""
    b = _boundary_or_none(cell)
    return b is not None and abs(b[0]) < 1e-6 and abs(b[1]) < 1e-6 and b[3] >= t.height_um - 1e-6


def _boundary_or_none(cell: gdstk.Cell):
    from .views import boundary
    try:
        return boundary(cell)
    except ValueError:
        return None


def abutment_array(cells: list[gdstk.Cell], name: str = "slice_array", t: SliceTemplate = TEMPLATE) -> gdstk.Cell:
    """Every two cells of the template side by side with each pair of their edges facing: for each pair
    {A, B} (A = B included) the run A, B, A~, B~, A (~: mirrored left to right) puts A's right edge against
    B's left, B's right against A's right, A's left against B's right and B's left against A's left. The
    row is placed once as drawn and once flipped about the shared VSS rail (below y = 0)."""
    from .views import boundary
    top = gdstk.Cell(name)
    sequence = []
    for i, a in enumerate(cells):
        for b in cells[i:]:
            sequence += [(a, False), (b, False), (a, True), (b, True), (a, False)]
    for flip_row in (False, True):
        x = 0.0
        for c, mirror in sequence:
            w = round(boundary(c)[2], 6)
            place(top, c, Placement(round(x + w, 6) if mirror else x, 0.0, mirror_x=flip_row, mirror_y=mirror))
            x = round(x + w, 6)
    return top
