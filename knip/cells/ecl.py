"""ECL rival on npn13G2: the latch ecl_lat and the divide-by-2 ecl_div2, on the differential template.

Circuit (cells/ecl_lat/ecl_lat.spice): an npn tail QT with emitter degeneration RE mirrors the
bias_ecl reference on VB; the clock pair QC/QCB steers the tail current into the data pair QD/QDB
(node A) or the latch pair QLA/QLB (node B); rppd loads RQ/RQB to VDD. There are no emitter
followers: with one, the off transistor of a pair would see VCE = VBE(follower) + VBE(on side), two
high-density junction drops, above the model's vce_max at hbt_typ; the outputs drive the next pair
directly (the datasheet's headroom table gives every HBT's VCE and VBC). Every npn13G2 has Nx=2 so the
tail current sits on the flat top of the fT curve per emitter while the load resistance, and with it
the delay of the channel wiring, halves.

Layout: one slice holds two rows of npn13G2 (unrotated) whose substrate rings are shared, between
neighbours in a row and between the rows; the lower ring runs under the VSS rail, its bottom strip
widened to end between two of the rail's taps (tie_edges), the upper ring under the VDD rail.
  lower row:  QCB, QT, QC, each under a gap of the upper row; RE at the left end;
  upper row:  QLB, QLA, QD, QDB; RQB at the left end, RQ at the right end.
QCB sits under the gap between QLB and QLA, so node B is one straight Metal2 riser from its collector
to the Metal2 bar joining the latch pair's emitters (node A likewise under QD/QDB). The clock bases run
on two Metal2 lanes of equal length between the VB track and the lower emitters to Metal2 risers at
the left edge. Pins: CK/CKB at the left edge, Q/QB over QD, D/DB between QD and QDB, one empty column
between the two pairs (all right of centre: the divider mirrors its slave, so both latches' pins face
each other across the shared edge and the master-slave and feedback trunks span less than a slice).
The latch pair is drawn QLB, QLA (not QLA, QLB) so that Q, the collectors of QLA and QDB, spans three
devices instead of four, and QB no longer runs beside it over the collector strips of QLB and QD.
Magic's npn repair (knip.extract) takes the one Metal2 shape inside a TRANS region as the emitter, so the
cell's Metal2 is merged and every pad's Metal2 reaches past the top of the upper TRANS regions."""
from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import measurements, primitives as prim, sim
from ..layout import Placement, Rect, bbox, place, port, rect, snap_down, snap_up
from ..rules import grid_um, layer, rule
from ..template import TEMPLATE as T, signal_pin, slice_frame
from ..wiring import via12, wire


@dataclass(frozen=True)
class EclSizes:
    """Loads and tail degeneration: rppd w x l (um); every npn13G2 has nx emitters of 0.07 x 0.9 um.
    Sized with the extracted ÷2 in the loop (Magic R+C, tt, highest toggle at 400 mV, on the mirrored
    floorplan of cml_div2): with the wiring the layout adds, more tail current is speed until the limit
    per emitter. RE 4.0 / 4.6 / 5.2 / 6.0 um wide (tail 2.4 / 2.6 / 2.8 / 3.0 mA per emitter) toggled to
    79.9 / 84.3 / 89.0 / 89.0 GHz with 2.6 um loads; 2.2 um loads (more swing) 81.4 / 85.9 / 90.6 /
    90.6 GHz, 2.0 um loads 89.0 at RE 6.0, 3.0 um loads 77.1 at RE 4.0. At RE 5.2 the bias_ecl replica
    tail drew 3.01 mA per emitter at tt, over the model's valid 3 mA; RE 4.8 with 2.2 um loads (89.0 GHz)
    keeps a margin. At the same current density Nx=3 reached 86 and Nx=4 84 GHz (RE 4.0 scaled), Nx=1
    64 GHz.
    On the shorter channel routes of cml.div2_routing and the QLB-first row (highest contiguous toggle
    rate on a 1 GHz grid at tt): loads 2.2 um 96 GHz, 2.4 um 97 (2.3 and 2.35 um fail earlier on
    toggling, 2.45 um and more widen the slice by a column and fail on swing); with the Q/QB pads over QD
    still 97, with the QLB-first row 100, and RE 5.0 um 101 GHz (63 at ss; replica tail 2.95 mA per emitter
    at tt, under the model's 3 mA; the divider itself draws 2.5 mA per emitter at 100 GHz). Near 100 GHz the
    verdict is not monotonic (99.4 and 99.7 GHz fail by a missed toggle, 100 and 101 pass): the
    characterisation's bisection reads 98.2 GHz at tt, 62.3 at ss."""
    nx: int = 2
    load_w_um: float = 2.4
    load_l_um: float = 0.5
    degen_w_um: float = 5.0
    degen_l_um: float = 0.5


SIZES = EclSizes()

VIA = rule("V1.a") / 2 + rule("V1.c")            # half-width of a Via1 Metal1 landing
M1_CLEAR = round(VIA + rule("M1.b"), 6)          # riser centre to unrelated Metal1
RING = prim.NPN13G2_RING_ACTIV_UM
RING_OUT = round(rule("npnG2.c") + RING, 6)      # ring Activ beyond TRANS
PSD_OUT = round(RING_OUT + rule("npnG2.c"), 6)  # ring pSD beyond TRANS
RES_CLEAR = rule("EXTB.c")                       # rppd outline (EXTBlock) to any other pSD
UPPER = ("QLB", "QLA", "QD", "QDB")
LOWER = ("QCB", "QT", "QC")


def trans(nx: int) -> Rect:
    """An npn13G2's TRANS region about the middle of its emitters."""
    t = prim.NPN13G2_SHARED["TRANS"]
    half = round(prim.NPN13G2_STEP_UM * (nx - 1) / 2, 6)
    return Rect(round(t.x0 - half, 6), t.y0, round(t.x1 + half, 6), t.y1)


TRANS = trans(1)
PITCH_Y = round(TRANS.h + 2 * RING_OUT - RING, 6)      # rows share a ring strip


def pitch_x(nx: int) -> float:
    """Centre distance of neighbours sharing a ring strip."""
    return round(trans(nx).w + 2 * RING_OUT - RING, 6)


def row_y() -> tuple[float, float]:
    """Emitter centres of the lower and upper rows: both rings' outer Activ inside the rail footprints,
    and the lower ring's pSD npnG2.c beyond the VSS-rail taps it swallows (they join the ring's Activ)."""
    half = T.rail_width_um / 2
    lo = -half - (TRANS.y0 - RING_OUT)
    hi = min(T.height_um + half - (PITCH_Y + TRANS.y1 + RING_OUT),
             -T.tap_side_um / 2 - rule("npnG2.c") - (TRANS.y0 - PSD_OUT))
    yb = snap_down(hi)
    if yb < lo:
        raise ValueError("two npn13G2 rows do not fit in the slice height")
    return yb, round(yb + PITCH_Y, 6)


def tie_edges(lo_um: float, hi_um: float) -> tuple[float, float]:
    """The lower ring's Activ (lo_um..hi_um), widened so that its ends fall between two VSS-rail taps:
    each tap is then either inside the substrate tie (its pSD enclosure npnG2.c comes from the ring's
    pSD) or Act.b from the tie's Activ with its pSD merged into the tie's, never cut by an edge."""
    side, pitch = T.tap_side_um, T.tap_pitch_um
    reach_min = pitch - side - rule("pSD.c1") - rule("npnG2.c")     # tie pSD still meets the next tap's pSD
    reach_max = pitch - side - rule("Act.b")                          # tie Activ still Act.b from that tap
    if reach_min > reach_max:
        raise ValueError("the lower npn ring cannot end between two VSS-rail taps")
    reach = snap_up((reach_min + reach_max) / 2)                      # tie end beyond the last tap it holds
    first = T.tap_offset_um - side / 2                                # left Activ edge of tap 0
    left = round(first + math.floor((lo_um + reach - first) / pitch + 1e-9) * pitch - reach, 6)
    right = round(first + side + math.ceil((hi_um - reach - first - side) / pitch - 1e-9) * pitch + reach, 6)
    return left, right


def _gap_columns(x_gap: float) -> int:
    """The first of two adjacent pad columns centred on a gap between upper devices."""
    return round((x_gap - T.column_offset_um - T.column_pitch_um / 2) / T.column_pitch_um)


@dataclass(frozen=True)
class Plan:
    """Where everything of one latch goes: centres of the devices, pad columns, resistors, width."""
    nx: int
    c0: float              # centre of the upper row's first device
    yb: float
    yt: float
    col_ck: int
    col_q: int
    col_d: int
    x_res: float           # left outline of RQB and RE
    tie: tuple[float, float]   # Activ extent of the lower ring with its end skirts
    width: float

    @property
    def pitch(self) -> float:
        return pitch_x(self.nx)

    def upper_x(self, k: int) -> float:
        return round(self.c0 + k * self.pitch, 6)

    def lower_x(self, k: int) -> float:
        return round(self.c0 + (k + 0.5) * self.pitch, 6)


def plan(s: EclSizes = SIZES) -> Plan:
    """The leftmost upper-row centre on the grid that clears the left-end resistors; D/DB pads centred
    between QD and QDB, Q/QB one empty column left of them (over QD); the width follows from the
    right-hand load."""
    yb, yt = row_y()
    t, pitch = trans(s.nx), pitch_x(s.nx)
    load = prim.rppd(w_um=s.load_w_um, l_um=s.load_l_um)
    degen_w = bbox(prim.rppd(w_um=s.degen_w_um, l_um=s.degen_l_um)).w
    col_ck = math.ceil((T.edge_keepout_um + VIA - T.column_offset_um) / T.column_pitch_um - 1e-9)
    x_res = snap_up(T.column_x(col_ck + 1) + M1_CLEAR - (port(load, "PLUS").rect.x0 - bbox(load).x0))
    c0 = snap_up(x_res + bbox(load).w + RES_CLEAR + PSD_OUT - t.x0)           # RQB | QLA's ring
    while True:
        tie = tie_edges(c0 + pitch / 2 + t.x0 - RING_OUT, c0 + 2.5 * pitch + t.x1 + RING_OUT)
        if tie[0] - rule("npnG2.c") >= x_res + degen_w + RES_CLEAR:          # RE | the lower ring
            break
        c0 = round(c0 + grid_um(), 6)
    rq_right = c0 + 3 * pitch + t.x1 + PSD_OUT + RES_CLEAR + bbox(load).w
    width = math.ceil((rq_right + T.edge_keepout_um) / T.width_quantum_um - 1e-9) * T.width_quantum_um
    col_d = _gap_columns(c0 + 2.5 * pitch)
    return Plan(s.nx, c0, yb, yt, col_ck, col_d - 3, col_d, x_res, tie, round(width, 6))


def _place_devices(cell: gdstk.Cell, p: Plan) -> dict[str, dict[str, Rect]]:
    npn = prim.npn13G2(nx=p.nx)
    shift = round(prim.NPN13G2_STEP_UM * (p.nx - 1) / 2, 6)       # the primitive's origin is its first emitter
    at = {name: Placement(round(p.upper_x(k) - shift, 6), p.yt) for k, name in enumerate(UPPER)}
    at.update({name: Placement(round(p.lower_x(k) - shift, 6), p.yb) for k, name in enumerate(LOWER)})
    placed = {}
    for name, where in at.items():
        place(cell, npn, where)
        placed[name] = {k: port(npn, k, where).rect for k in "CBE"}
    draw_tie(cell, p.yb, p.tie)
    return placed


def draw_tie(cell: gdstk.Cell, yb: float, tie: tuple[float, float]) -> None:
    """The lower ring's bottom strip widened to `tie` (see tie_edges), with its pSD."""
    y0 = round(yb + TRANS.y0 - RING_OUT, 6)
    strip = Rect(tie[0], y0, tie[1], round(y0 + RING, 6))
    rect(cell, "Activ", strip)
    rect(cell, "pSD", strip.grow(rule("npnG2.c")))


def _span(cell: gdstk.Cell, layer_name: str, x0: float, x1: float, band: Rect) -> None:
    """A horizontal strap from x0 to x1 over the y range of `band` (a terminal strip it extends)."""
    rect(cell, layer_name, Rect(round(min(x0, x1), 6), band.y0, round(max(x0, x1), 6), band.y1))


def _emitter_nodes(cell: gdstk.Cell, P: dict, p: Plan) -> float:
    """Nodes A, B (pair emitters to clock-pair collectors), T (clock-pair emitters to the tail
    collector) and the tail base on VB; returns the y of the tail-emitter strap (node TE)."""
    for pair, under in ((("QLA", "QLB"), "QCB"), (("QD", "QDB"), "QC")):
        left, right = sorted(pair, key=lambda k: P[k]["E"].cx)
        e = P[left]["E"]
        _span(cell, "Metal2", e.x1, P[right]["E"].x0, e)
        c = P[under]["C"]
        via_pair(cell, round(c.cx, 6), round(c.cy, 6))
        wire(cell, "Metal2", round(c.cx, 6), round(c.cy, 6), round(c.cx, 6), p.yt)
    tail_c = P["QT"]["C"]
    reach = round(tail_c.w / 2 - VIA, 6)                 # T vias near the ends of the tail's collector strip
    for pair in ("QC", "QCB"):
        e = P[pair]["E"]
        side = 1 if e.cx < tail_c.cx else -1
        x_gap = round(e.cx + side * p.pitch / 2, 6)
        _span(cell, "Metal2", e.x1 if side > 0 else e.x0, x_gap + side * rule("M2.a") / 2, e)
        wire(cell, "Metal2", x_gap, p.yb, x_gap, round(tail_c.cy, 6))
        x_via = round(tail_c.cx - side * reach, 6)
        wire(cell, "Metal2", x_gap, round(tail_c.cy, 6), x_via, round(tail_c.cy, 6))
        via12(cell, x_via, round(tail_c.cy, 6), m1_along_x=True)
    # tail emitter up out of its TRANS region to the shared ring strip, then Metal1 to RE
    xt = round(P["QT"]["E"].cx, 6)
    y_te = round(p.yb + TRANS.y1 + RING_OUT - RING / 2, 6)
    wire(cell, "Metal2", xt, p.yb, xt, y_te)
    via12(cell, xt, y_te, m1_along_x=True)
    b = P["QT"]["B"]
    wire(cell, "Metal1", xt, round(b.cy, 6), xt, T.vb_y_um)
    via12(cell, xt, T.vb_y_um, m1_along_x=True)
    return y_te


def via_pair(cell: gdstk.Cell, x: float, y: float, *, along_y: bool = False) -> None:
    """Two Via1 cuts centred on (x, y), side by side (or stacked), their landings joined: half the
    series resistance of one cut on the signal paths."""
    half = round((rule("V1.a") + rule("V1.b")) / 2, 6)
    spots = [(x, round(y - half, 6)), (x, round(y + half, 6))] if along_y else [(round(x - half, 6), y), (round(x + half, 6), y)]
    for layer_name, grow in (("Metal1", (rule("V1.c"), rule("V1.c1"))), ("Metal2", (rule("M2.c"), rule("M2.c1")))):
        gx, gy = grow if along_y else grow[::-1]
        (x0, y0), (x1, y1) = spots
        a = rule("V1.a") / 2
        rect(cell, layer_name, Rect(round(x0 - a - gx, 6), round(y0 - a - gy, 6), round(x1 + a + gx, 6), round(y1 + a + gy, 6)))
    for vx, vy in spots:
        a = rule("V1.a") / 2
        rect(cell, "Via1", Rect(round(vx - a, 6), round(vy - a, 6), round(vx + a, 6), round(vy + a, 6)))


def resistor(cell: gdstk.Cell, res: gdstk.Cell, x: float, plus_y: float) -> tuple[Rect, Rect]:
    """Place an rppd with its outline's left edge at x and its PLUS head centred on plus_y."""
    plus, box = port(res, "PLUS").rect, bbox(res)
    at = place(cell, res, Placement(round(x - box.x0, 6), round(plus_y - plus.cy, 6)))
    return port(res, "PLUS", at).rect, port(res, "MINUS", at).rect


def to_vdd(cell: gdstk.Cell, head: Rect) -> None:
    wire(cell, "Metal1", round(head.cx, 6), round(head.cy, 6), round(head.cx, 6), T.height_um, width_um=2 * rule("M1.a"))


def _degeneration(cell: gdstk.Cell, p: Plan, s: EclSizes, y_te: float, x_te: float) -> None:
    """RE at the lower left: PLUS on the VSS rail, MINUS to the tail emitter strap."""
    res = prim.rppd(w_um=s.degen_w_um, l_um=s.degen_l_um)
    bottom = T.tap_side_um / 2 + rule("pSD.c1") + RES_CLEAR            # outline clear of the taps' pSD
    plus_y = snap_up(bottom - bbox(res).y0 + port(res, "PLUS").rect.cy)
    plus, minus = resistor(cell, res, p.x_res, plus_y)
    wire(cell, "Metal1", round(plus.cx, 6), round(plus.cy, 6), round(plus.cx, 6), 0.0, width_um=2 * rule("M1.a"))
    x = round(minus.cx, 6)
    wire(cell, "Metal1", x_te, y_te, x, y_te)
    wire(cell, "Metal1", x, y_te, x, round(minus.cy, 6))


def _pin_via_y() -> float:
    return round(T.pin_y_um - T.pin_pad[1] / 2 + rule("V1.a") / 2 + rule("M2.c1"), 6)


def _pad(cell: gdstk.Cell, net: str, column: int, yt: float) -> None:
    """A pin pad whose Metal2 reaches past the top of the upper TRANS regions, so that no Metal2 piece
    lies wholly inside one (Magic's npn repair takes such a piece for the emitter)."""
    signal_pin(cell, net, column)
    xc = T.column_x(column)
    wire(cell, "Metal2", xc, T.pin_y_um, xc, round(yt + TRANS.y1 + rule("M2.a") / 2, 6))


def _riser(cell: gdstk.Cell, net: str, column: int, y_from: float, yt: float) -> None:
    """A Metal1 riser from y_from up into a pin pad, joined to it by two stacked Via1 cuts."""
    xc = T.column_x(column)
    wire(cell, "Metal1", xc, y_from, xc, T.pin_y_um)
    via_pair(cell, xc, T.pin_y_um, along_y=True)
    _pad(cell, net, column, yt)


def _inputs(cell: gdstk.Cell, P: dict, p: Plan) -> None:
    """D/DB from the data-pair bases up between QD and QDB; CK/CKB from the clock-pair bases along two
    Metal2 lanes of equal length to the left-edge risers."""
    x_d, x_db = T.column_x(p.col_d), T.column_x(p.col_d + 1)
    _span(cell, "Metal1", P["QD"]["B"].x1, x_d + VIA, P["QD"]["B"])
    _span(cell, "Metal1", x_db - VIA, P["QDB"]["B"].x0, P["QDB"]["B"])
    _riser(cell, "D", p.col_d, round(P["QD"]["B"].cy, 6), p.yt)
    _riser(cell, "DB", p.col_d + 1, round(P["QDB"]["B"].cy, 6), p.yt)
    # CK on the lower lane, CKB on the upper; CKB's lane starts right of CK's Metal2 riser, so both
    # risers stay on Metal2 from lane to pad (no Via1 in series)
    lane1 = round(T.vb_y_um + rule("M2.a") + rule("M2.b"), 6)
    lane2 = round(lane1 + rule("M2.a") + rule("M2.b"), 6)
    x_end = round(max(P["QC"]["B"].cx, P["QCB"]["B"].cx), 6)
    reach = rule("V1.a") + rule("V1.b") / 2 + rule("V1.c")
    for dev, lane, column, net in (("QC", lane1, p.col_ck, "CK"), ("QCB", lane2, p.col_ck + 1, "CKB")):
        b = P[dev]["B"]
        rect(cell, "Metal1", Rect(round(b.cx - reach, 6), round(lane - rule("V1.a") / 2 - rule("V1.c1"), 6), round(b.cx + reach, 6), b.y1))
        via_pair(cell, round(b.cx, 6), lane)
        xc = T.column_x(column)
        wire(cell, "Metal2", xc, lane, x_end, lane)
        wire(cell, "Metal2", xc, lane, xc, T.pin_y_um)
        _pad(cell, net, column, p.yt)


def _outputs(cell: gdstk.Cell, P: dict, p: Plan, s: EclSizes) -> None:
    """Q = collectors of QLA and QDB, base of QLB: one Metal2 line over the collector strips from the gap
    between QLB and QLA to RQ at the right end, a Metal1 drop in that gap to QLB's base, and the pad above
    the line. QB = collectors of QLB and QD, base of QLA: QD's collector strip extended to the QB riser,
    then Metal1 along the pad row to RQB at the left end, dropping onto QLB's collector strip and, in the
    gap between QLB and QLA, down to QLA's base."""
    load = prim.rppd(w_um=s.load_w_um, l_um=s.load_l_um)
    x_q, x_qb = T.column_x(p.col_q), T.column_x(p.col_q + 1)
    c_lb, c_la, c_d, c_db = (P[k]["C"] for k in UPPER)
    b_lb, b_la = P["QLB"]["B"], P["QLA"]["B"]
    y_c = round(c_la.cy, 6)
    land = round(rule("V1.a") + rule("V1.b") / 2 + rule("V1.c1"), 6)      # half-width of a via pair's Metal1 landing
    x_dq = snap_up(c_lb.x1 + rule("M1.b") + land)                          # Q's drop to QLB's base
    x_dqb = snap_up(x_dq + land + rule("M1.b") + rule("M1.a") / 2)          # QB's drop to QLA's base
    if x_dqb + rule("M1.a") / 2 + rule("M1.b") > c_la.x0:
        raise ValueError("no room for the two base drops between QLB and QLA")
    # Q
    x_rq = round(c_db.cx + trans(p.nx).x1 + PSD_OUT + RES_CLEAR, 6)
    rq, rq_top = resistor(cell, load, x_rq, y_c)
    to_vdd(cell, rq_top)
    for x in (x_dq, c_la.cx, c_db.cx, rq.cx):
        via_pair(cell, round(x, 6), y_c)
    wire(cell, "Metal2", x_dq, y_c, round(rq.cx, 6), y_c)
    wire(cell, "Metal1", x_dq, y_c, x_dq, round(b_lb.cy, 6))
    _span(cell, "Metal1", b_lb.x1, x_dq, b_lb)
    wire(cell, "Metal2", x_q, y_c, x_q, T.pin_y_um)
    _pad(cell, "Q", p.col_q, p.yt)
    # QB
    _span(cell, "Metal1", c_d.x0, max(c_d.x1, x_qb + VIA), c_d)
    _riser(cell, "QB", p.col_q + 1, y_c, p.yt)
    rqb, rqb_top = resistor(cell, load, p.x_res, T.pin_y_um)
    to_vdd(cell, rqb_top)
    wire(cell, "Metal1", round(rqb.cx, 6), T.pin_y_um, x_qb, T.pin_y_um)
    wire(cell, "Metal1", round(c_lb.cx, 6), T.pin_y_um, round(c_lb.cx, 6), y_c)
    wire(cell, "Metal1", x_dqb, T.pin_y_um, x_dqb, round(b_la.cy, 6))
    _span(cell, "Metal1", x_dqb, b_la.x0, b_la)


def merge_layer(cell: gdstk.Cell, layer_name: str) -> None:
    """Replace the cell's own shapes on a layer by their union (ports on that layer are dropped)."""
    lay, dt = layer(layer_name)
    mine = [q for q in cell.polygons if (q.layer, q.datatype) == (lay, dt)]
    cell.remove(*mine)
    cell.add(*gdstk.boolean(mine, [], "or", precision=1e-4, layer=lay, datatype=dt))


def ecl_lat(name: str = "ecl_lat", s: EclSizes = SIZES) -> gdstk.Cell:
    p = plan(s)
    cell = slice_frame(name, p.width, vb=True)
    P = _place_devices(cell, p)
    y_te = _emitter_nodes(cell, P, p)
    _degeneration(cell, p, s, y_te, round(P["QT"]["E"].cx, 6))
    _inputs(cell, P, p)
    _outputs(cell, P, p, s)
    merge_layer(cell, "Metal2")
    return cell


def ecl_div2(name: str = "ecl_div2") -> gdstk.Cell:
    """Master and slave ecl_lat, slave QB fed back to master D, routed in the channel as cml_div2 does."""
    from .cml import cml_div2
    return cml_div2(name, ecl_lat())


CELLS = {"ecl_lat": ecl_lat, "ecl_div2": ecl_div2}

VDD_V = 2.5            # three VBE-class drops (pairs, clock pair, tail) plus swing and degeneration
CK_DC_V = 1.6          # clock common mode: tail VCE about 0.4 V at tt; clock-pair VBC near zero at the peaks
PINS = {k: k for k in ("CK", "CKB", "Q", "QB", "VB", "VDD", "VSS")}
# The extracted ÷2 switches in a few ps: with the trapezoidal rule at 12.5 ps steps (a 2 GHz input at 40
# points per period) the run rang into a singular matrix; 5 and 8 ps both ran through
MAX_STEP_S = 5e-12
# it self-oscillates above 20 GHz: 10 ns (a 5 ns window) sees anything from 4 GHz up
ECL_SO_RUN_NS = 10.0


class _Rivals(Mapping):
    """RIVALS for knip.charz, which imports this module while it is itself being imported: the Rival is
    built on first use, so the import order of charz and this module does not matter."""

    def _table(self) -> dict:
        from .. import charz
        return {"ecl_div2": charz.Rival("ecl_div2", "ecl", "ecl_div2", PINS, vdd=VDD_V, ck_dc=CK_DC_V, toggle_amp=0.4,
                                        a_max=0.8, grid_ghz=(2, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 140),
                                        bias_cell="bias_ecl", max_step_s=MAX_STEP_S,
                                        check_ghz=30.0, check_amp=0.4, stated_swing_v=0.6,
                                        so_run_ns=ECL_SO_RUN_NS)}

    def __getitem__(self, key):
        return self._table()[key]

    def __iter__(self):
        return iter(self._table())

    def __len__(self) -> int:
        return len(self._table())


RIVALS = _Rivals()


# ---- measurements behind the datasheets (written to build/ecl/*.json; `python -m knip.cells.ecl`) ----

FT_IC_MA = (0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)
FT_VCE_V = 1.0                    # about the switching pairs' VCE in the latch
REPLICA_VCE_V = 0.45              # replica tail collector above its emitter degeneration: the latch's T node
HEADROOM_GHZ = (10.0, 40.0)       # input frequencies of the headroom transients, at the stated amplitude
DC_SETTLE_S = 300e-12             # static clock: the state at the end of this run is the DC one


def _out(what: str, corner: str):
    from ..kit import BUILD
    return BUILD / "ecl" / f"{what}_{corner}.json"


def ft_curve(corner: str) -> list[tuple[float, float]]:
    """fT of one npn13G2 Nx=1 against collector current at VCE = FT_VCE_V (kit model, no layout): the base
    is biased for each current from a Gummel sweep, then |h21| = 1 is found in an AC run."""
    from ..kit import BUILD
    c = sim.corner(corner)
    work = BUILD / "ecl" / "ft" / corner
    sweep = "\n".join(f"meas dc vbe{i} when ic={ic * 1e-3}" for i, ic in enumerate(FT_IC_MA))
    log = sim.run(sim.deck("gummel", c, f"Vc c 0 {FT_VCE_V}\nVb b 0 0.8\nXQ c b 0 0 npn13G2 Nx=1",
                           control=f"dc Vb 0.5 1.2 0.5m\nlet ic=-i(Vc)\n{sweep}"), work / "gummel", "gummel")
    vbe = sim.measurements(log, [f"vbe{i}" for i in range(len(FT_IC_MA))])
    points = []
    for i, ic in enumerate(FT_IC_MA):
        body = (f"Vc c 0 {FT_VCE_V}\nVb bb 0 {vbe[f'vbe{i}']}\nLb bb b 1\nIb 0 b dc 0 ac 1\nVs cq c 0\n"
                "XQ cq b 0 0 npn13G2 Nx=1")         # Lb: the bias source is open at the AC frequencies
        log = sim.run(sim.deck("ft", c, body, control="ac dec 50 1e9 3e12\nlet h21 = mag(i(Vs))\nmeas ac ft when h21=1"),
                      work / f"ic{i}", "ft")
        points.append((ic, round(sim.measurements(log, ["ft"])["ft"] / 1e9, 1)))
    return points


def _flat(netlist: str, subckt: str, rename: dict[str, str], prefix: str) -> tuple[str, list[tuple[str, str, str, str]]]:
    """The body of an extracted subcircuit at top level: ports renamed by `rename`, every other node
    prefixed and stripped of characters ngspice vectors cannot carry; also the npn13G2 (name, c, b, e)."""
    import re
    from ..netlist import devices, logical_lines, subckt_ports
    ports = subckt_ports(netlist, subckt)

    def node(n: str) -> str:
        return rename[n] if n in rename else prefix + re.sub(r"[^A-Za-z0-9_]", "_", n)

    body, inside = [], False
    for line in logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        dev = devices(line)
        n_nodes = len(dev[0]["nodes"]) if dev else (2 if words[0][0].upper() in "RC" else 0)
        name = prefix + re.sub(r"[^A-Za-z0-9_]", "_", words[0])
        body.append(" ".join([words[0][0] + name] + [node(n) for n in words[1:1 + n_nodes]] + words[1 + n_nodes:]))
    if set(ports) - set(rename):
        raise ValueError(f"{subckt}: ports {sorted(set(ports) - set(rename))} have no top-level node")
    npns = [(d["name"], *d["nodes"][:3]) for d in devices("\n".join(body)) if d["model"] == "npn13g2"]
    return "\n".join(body), npns


def _headroom_deck(corner: str, f_ghz: float | None) -> tuple[str, list]:
    """The extracted ÷2 and its extracted reference at the stated clock (f_ghz None: DC, CK high)."""
    from .. import bench, charz
    c = sim.corner(corner)
    r = charz.rival("ecl_div2")
    vdd, ck = r.vdd * c.vdd_scale, r.ck_dc * c.vdd_scale
    div, bias = bench.extracted("ecl_div2"), bench.extracted("bias_ecl")
    top = {"CK": "ck", "CKB": "ckb", "Q": "q", "QB": "qb", "VB": "vb", "VDD": "vdd", "VSS": "0"}
    d_body, d_npn = _flat(div.netlist, div.subckt, top, "d")
    b_body, b_npn = _flat(bias.netlist, bias.subckt, {"VB": "vb", "VDD": "vddb", "VSS": "0"}, "b")
    half = r.toggle_amp / 2
    clock = (f"Vck ck 0 sin({ck} {half} {f_ghz}g 0 0 0)\nVckb ckb 0 sin({ck} {half} {f_ghz}g 0 0 180)" if f_ghz
             else f"Vck ck 0 {ck + half}\nVckb ckb 0 {ck - half}")
    kick = "Ikick q 0 pulse(0 100u 5p 2p 2p 20p 1)"    # tips the loop out of its metastable operating point
    lines = [f"Vdd vdd 0 {vdd}", f"Vddb vddb 0 {vdd}", clock, "Cq q 0 5f", "Cqb qb 0 5f", kick, d_body, b_body]
    return "\n".join(lines), d_npn + b_npn


def _terminal_voltages(corner: str, f_ghz: float | None) -> tuple[list, dict]:
    """One run of the headroom deck: the npn list and the node voltages (the last sample for DC)."""
    import numpy as np
    from ..kit import BUILD
    body, npns = _headroom_deck(corner, f_ghz)
    nodes = sorted({n for _, *ns in npns for n in ns if n != "0"})
    stop = DC_SETTLE_S if f_ghz is None else 24 / (f_ghz * 1e9)
    tag = "dc" if f_ghz is None else f"{f_ghz:g}GHz"
    work = BUILD / "ecl" / "headroom" / corner / tag
    control = f"tran {stop / 2400} {stop}\nwrdata tran.txt " + " ".join(f"v({n})" for n in nodes)
    sim.run(sim.deck(f"ecl headroom {tag}", sim.corner(corner), body, control=control), work, "headroom")
    cols = sim.read_wrdata(work / "tran.txt")
    v = {n: np.asarray(cols[f"v({n})"])[-1:] if f_ghz is None else np.asarray(cols[f"v({n})"]) for n in nodes}
    v["0"] = np.zeros(1)
    return npns, v


def headroom(corner: str) -> dict:
    """For every npn13G2 of the extracted ÷2 and its reference: largest VCE and VBC, at DC (CK held high,
    settled after a kick, end of the run) and over transients at the stated amplitude (HEADROOM_GHZ),
    against the model's vce_max."""
    from .. import divbench
    runs = (None, *HEADROOM_GHZ)
    done = divbench.parallel([lambda f=f: _terminal_voltages(corner, f) for f in runs], f"ecl headroom {corner}")
    result = {"corner": corner, "vce_max_v": vce_max_v(), "devices": {}}
    for f, (npns, v) in zip(runs, done):
        key = "dc" if f is None else "tran"
        for name, nc, nb, ne in npns:
            vce, vbc = v[nc] - v[ne], v[nb] - v[nc]
            entry = result["devices"].setdefault(name, {"nodes": [nc, nb, ne]})
            for what, value in (("vce", vce.max()), ("vbc", vbc.max()), ("vcb", -vbc.min())):
                entry[f"{what}_{key}_v"] = round(max(entry.get(f"{what}_{key}_v", -9.0), float(value)), 4)
    return result


def _hbt_model_text() -> str:
    from ..kit import kit_file
    return kit_file("libs.tech", "ngspice", "models", "sg13g2_hbt_mod.lib").read_text(errors="replace")


def vce_max_v() -> float:
    """vce_max of the npn13G2 model card, read from the kit's model file."""
    import re
    text = _hbt_model_text()
    block = text[text.index(".model npn13G2_NX_vbic"):]
    return float(re.search(r"vce_max\s*=\s*([0-9.]+)", block).group(1))


def ic_max_ma_per_emitter() -> float:
    """The collector current per emitter up to which the kit states the npn13G2 model valid ("ic: <(0.003*Nx) A"
    in the model file's header)."""
    import re
    found = re.search(r"ic:\s*<\s*\(\s*([0-9.eE+-]+)\s*\*\s*Nx\s*\)\s*A", _hbt_model_text())
    if not found:
        raise ValueError("sg13g2_hbt_mod.lib states no valid collector-current range per emitter")
    return float(found.group(1)) * 1e3


def bias_point(corner: str) -> dict:
    """VB of the extracted bias_ecl and the current of a replica tail (npn13G2 and RE as in ecl_lat) whose
    collector is held REPLICA_VCE_V above the top of its degeneration, like the latch's tail node."""
    from .. import bench, charz
    from ..kit import BUILD
    from ..netlist import devices
    c = sim.corner(corner)
    r = charz.rival("ecl_div2")
    vdd = r.vdd * c.vdd_scale
    ref = bench.extracted("bias_ecl")
    bias, bsub = ref.netlist, ref.subckt
    tail = {d["name"].upper(): d for d in devices(catalog_schematic("ecl_lat"))}
    qt, re_ = tail["QT"], tail["RE"]
    from ..netlist import subckt_ports
    pins = " ".join({"VB": "vb", "VDD": "vdd", "VSS": "0"}[p] for p in subckt_ports(bias, bsub))
    body = (f"Vdd vdd 0 {vdd}\nXB {pins} {bsub}\n"
            f"XQREP t vb te 0 npn13G2 Nx={qt['params']['nx']}\n"
            f"XRREP te 0 0 rppd w={re_['params']['w']} l={re_['params']['l']}\n"
            f"Bt t 0 v = v(te) + {REPLICA_VCE_V}\n")
    log = sim.run(sim.deck("bias_ecl dc", c, body, includes=[bias],
                           control="op\nprint v(vb)\nprint -i(Vdd)\nlet itail = -i(Bt)\nprint itail"),
                  BUILD / "ecl" / "bias" / corner, "bias")
    m = sim.measurements(log, ["v(vb)", "-i(vdd)", "itail"])
    return {"corner": corner, "vdd_v": round(vdd, 4), "vb_v": round(m["v(vb)"], 4),
            "i_ref_ma": round(m["-i(vdd)"] * 1e3, 4), "i_tail_ma": round(m["itail"] * 1e3, 4),
            "replica_vce_v": REPLICA_VCE_V, "extractor": ref.extractor}


def catalog_schematic(name: str) -> str:
    from .. import catalog
    return catalog.entry(name).schematic.read_text()


MEASUREMENTS = {"ft": lambda k: {"corner": k, "vce_v": FT_VCE_V, "points": ft_curve(k)},
                "bias": bias_point, "headroom": headroom}


def measure(corners=("typ", "slow")) -> list:
    """Bring every datasheet measurement of the ECL cells up to date (build/ecl/<what>_<corner>.json)."""
    for corner in corners:
        for what in MEASUREMENTS:
            _load(what, corner)
    return [_out(what, c) for c in corners for what in MEASUREMENTS]


# ---- views: LEF, Verilog, datasheets (numbers only from the measurement files and this module) ----

def lef_text(name: str) -> str:
    """Block LEF of the latch or the divider, Metal2 signal pins, written from the layout."""
    from ..views import lef
    from .cml import lef_pins
    cell = CELLS[name]()
    return lef(cell, lef_pins(cell), cls="BLOCK")


def _load(what: str, corner: str) -> dict:
    """A measurement of the current cells: read from build/ecl, or measured (and written) when missing or
    made from other layouts or schematics than the ones the source gives now."""
    import json
    path = _out(what, corner)
    mark = _fingerprint()
    if path.is_file():
        data = json.loads(path.read_text())
        if data.get("fingerprint") == mark:
            return data
    data = dict(MEASUREMENTS[what](corner), fingerprint=mark)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


def _fingerprint() -> str:
    """Hash of the extracted ÷2 and reference netlists (Magic R+C) and of the hand-written schematics."""
    import hashlib
    from .. import bench
    h = hashlib.sha1()
    for cell in ("ecl_div2", "bias_ecl"):
        h.update(bench.extracted(cell).netlist.encode())
        h.update(catalog_schematic(cell).encode())
    return h.hexdigest()[:16]


def verilog_text(name: str, path: Path = measurements.PATH) -> str:
    """The behavioural model, its delays ecl_div2's clock-to-Q at typ from the measurements file."""
    from .. import verilog
    from ..report import verilog_delay
    delay, note = verilog_delay("ecl_div2", path)
    return (verilog.divider if name == "ecl_div2" else verilog.latch)(name, delay_ps=delay, note=note)


def _role(base: str, prefix: str) -> str:
    if prefix == "b":
        return "QREF (bias_ecl, diode)"
    return {"vb": "QT (tails)", "ck": "QC/QCB (clock pairs)", "ckb": "QC/QCB (clock pairs)"}.get(base, "QD/QDB/QLA/QLB (data and latch pairs)")


def headroom_table() -> list[str]:
    """Largest VCE and VBC per device role over both latches, DC and transient, typ and slow."""
    rows = ["| devices | corner | VCE max DC / transient (V) | VBC max forward DC / transient (V) | VCB max reverse (V) | vs vce_max |",
            "|---|---|---|---|---|---|"]
    for corner in ("typ", "slow"):
        h = _load("headroom", corner)
        groups: dict[str, list] = {}
        for name, d in h["devices"].items():
            groups.setdefault(_role(d["nodes"][1], name[1].lower()), []).append(d)
        for role, ds in groups.items():
            vce = max(d["vce_tran_v"] for d in ds)
            rows.append(f"| {role} | {corner} ({sim.corner(corner).hbt}) | {max(d['vce_dc_v'] for d in ds):.3f} / {vce:.3f} | "
                        f"{max(d['vbc_dc_v'] for d in ds):.3f} / {max(d['vbc_tran_v'] for d in ds):.3f} | "
                        f"{max(max(d['vcb_dc_v'], d['vcb_tran_v']) for d in ds):.3f} | "
                        f"{'below' if vce < h['vce_max_v'] else 'OVER'} {h['vce_max_v']:g} V by {h['vce_max_v'] - vce:.2f} V |")
    return rows


def ft_table() -> list[str]:
    tt, ss = _load("ft", "typ"), _load("ft", "slow")
    rows = ["| Ic (mA), Nx=1 | " + " | ".join(f"{ic:g}" for ic, _ in tt["points"]) + " |",
            "|---|" + "---|" * len(tt["points"])]
    at = {c: sim.corner(c) for c in ("typ", "slow")}      # the section and temperature each curve ran at
    for c, d in (("typ", tt), ("slow", ss)):
        rows.append(f"| fT (GHz), {at[c].hbt}, {at[c].temp_c:g} C | " + " | ".join(f"{ft:.0f}" for _, ft in d["points"]) + " |")
    peak = {k: max(d["points"], key=lambda p: p[1]) for k, d in (("typ", tt), ("slow", ss))}
    rows += ["", f"fT peaks at {peak['typ'][1]:.0f} GHz near {peak['typ'][0]:g} mA per emitter at {at['typ'].hbt} and at "
                 f"{peak['slow'][1]:.0f} GHz near {peak['slow'][0]:g} mA at {at['slow'].hbt} (VCE = {tt['vce_v']:g} V, kit model without layout)."]
    return rows


def bias_table() -> list[str]:
    rows = ["| figure | typ | slow |", "|---|---|---|"]
    data = {c: _load("bias", c) for c in ("typ", "slow")}
    for label, key, fmt in (("supply VDD (V)", "vdd_v", ".2f"), ("VB (V)", "vb_v", ".3f"),
                            ("reference current from VDD (mA)", "i_ref_ma", ".3f"),
                            ("replica tail current (mA)", "i_tail_ma", ".3f")):
        rows.append(f"| {label} | " + " | ".join(format(data[c][key], fmt) for c in ("typ", "slow")) + " |")
    nx = _tail_nx()
    rows.append("| replica tail current per emitter (mA) | " + " | ".join(f"{data[c]['i_tail_ma'] / nx:.3f}" for c in ("typ", "slow")) + " |")
    return rows


def _tail_nx() -> int:
    from ..netlist import devices
    return int(next(d for d in devices(catalog_schematic("ecl_lat")) if d["name"].upper() == "QT")["params"]["nx"])


def _sizes_table() -> str:
    from ..netlist import devices
    rows = ["| device | size |", "|---|---|"]
    for d in devices(catalog_schematic("ecl_lat")):
        p = d["params"]
        size = (f"npn13G2 Nx={p['nx']} (emitters {p['we']} x {p['le']})" if d["model"] == "npn13g2"
                else f"rppd {p['w']} x {p['l']}")
        rows.append(f"| {d['name']} | {size} |")
    return "\n".join(rows)


def datasheet_text(name: str, path: Path = measurements.PATH) -> str:
    """The datasheet; its measured part from the measurements file at `path`."""
    from ..bench import EXTRACTOR
    from ..report import measured_rows
    from .cml import div2_routing
    kind = "divide-by-2 (master-slave, slave QB fed back to master D)" if name == "ecl_div2" else "D latch"
    slow = sim.corner("slow").vdd_scale
    lines = [f"# {name}", "",
             f"Bipolar current-mode (ECL family) {kind} on npn13G2, on the KNIP differential slice template. Views "
             f"beside this file: `{name}.spice` (hand-written schematic), `{name}.lef` (block LEF, Metal2 pins), "
             f"`{name}.v` (behavioural model with specify). Generator: `knip/cells/ecl.py`; tail bias from `bias_ecl`.", "",
             "## Pins and supply", "",
             "CK/CKB (differential clock), " + ("D/DB (data), " if name == "ecl_lat" else "") +
             f"Q/QB (outputs), VB (tail bias from `bias_ecl`), VDD/VSS (Metal1 rails). Supply {VDD_V:g} V "
             f"({VDD_V * slow:.2f} V at slow), clock common mode {CK_DC_V:g} V, scaled with the supply "
             f"({CK_DC_V * slow:.2f} V at slow).", "",
             "## Devices (per latch)", "", _sizes_table(), "",
             "**No emitter followers.** With a follower in front of each pair input, the off transistor of a pair "
             "sees VCE = VBE(follower) + VBE(on side), two junction drops at high current density, above the "
             f"npn13G2 model's vce_max of {vce_max_v():g} V at hbt_typ; the outputs therefore drive the next pair "
             "directly. The price is the loading of each output by two pair bases (their diffusion capacitance "
             "scales with swing x transit time / VT) and by the channel wiring to the other latch.", "",
             "**Current density.** fT of one npn13G2 Nx=1 from the kit model:", "", *ft_table(), "",
             "Each pair and the tail use Nx=2 so that the tail current sits on the flat top of the fT curve per "
             "emitter (currents in the bias table of `bias_ecl` and below), inside the model's stated valid "
             f"range of {ic_max_ma_per_emitter():g} mA per emitter, while the doubled current halves the load resistance for a given "
             "swing and so the delay the channel wiring adds.", "",
             "## Headroom (extracted ÷2 and its reference, every HBT)", "",
             f"Transients at {', '.join(f'{f:g}' for f in HEADROOM_GHZ)} GHz input, 400 mV differential peak; DC with "
             "the clock held high. VBC is forward when positive (quasi-saturation, not breakdown); the reverse "
             "VCB is far below the model's vbc_max.", "", *headroom_table(), "",
             "## Measured (ecl_div2, extracted)", ""]
    if name == "ecl_lat":
        lines += ["The latch is measured in its divider `ecl_div2`: current per latch is half the divider's, the "
                  "clock-to-Q delay is the slave latch's, the maximum rate the divider's.", ""]
    lines += measured_rows("ecl_div2", path=path)
    lines += ["", f"Every figure above comes from the {EXTRACTOR} netlist (npn13G2 repaired: Nx, we, le and the "
                  "emitter net from the layout)."]
    if name == "ecl_div2":
        lines += ["", "## Channel routing (pairs)", "", "```", div2_routing(ecl_lat())[0].report(), "```"]
    return "\n".join(lines) + "\n"

if __name__ == "__main__":
    for p in measure():
        print(p)
