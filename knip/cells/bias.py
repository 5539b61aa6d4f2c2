"""bias_vb: the VB reference slice for the CML tails, on the differential template.

An rppd from VDD sets the reference current into a diode-connected NMOS (MREF) whose gate is VB;
every CML tail on the row mirrors it through the VB track. The slice also holds a dummy tail (MDUM,
the same device as the latch tail) whose drain is the pin IOUT, so the mirrored tail current can be
measured. Both NMOS are mirrored like the latch tail: gate straps on the VB track, inner diffusion
(Metal2 bar) down side lanes to VSS, outer diffusion strap on top (VB for MREF, IOUT for MDUM)."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from .. import primitives as prim
from ..layout import Placement, Rect, bbox, place, port, rect, snap_up
from ..rules import rule
from ..template import TEMPLATE as T, signal_pin, slice_frame
from ..wiring import via12, via12_m2_vertical, wire
from .cml import TAIL_SIZES


@dataclass(frozen=True)
class BiasSizes:
    ref_w_um: float = 4.0
    ref_ng: int = 2
    res_w_um: float = 0.5
    res_l_um: float = 1.0


SIZES = BiasSizes()
VIA = rule("V1.a") / 2 + rule("V1.c")
LANE_GAP = VIA + rule("M1.b") + 0.1


def bias_vb(name: str = "bias_vb", s: BiasSizes = SIZES) -> gdstk.Cell:
    t = TAIL_SIZES
    c_dum = prim.sg13_lv_nmos(w_um=t.tail_w_um, l_um=t.l_um, ng=t.tail_ng)
    c_ref = prim.sg13_lv_nmos(w_um=s.ref_w_um, l_um=t.l_um, ng=s.ref_ng)
    res = prim.rppd(w_um=s.res_w_um, l_um=s.res_l_um)
    b_dum, b_ref, b_res = bbox(c_dum), bbox(c_ref), bbox(res)

    x = T.edge_keepout_um
    lanes, placed = [], {}
    for key, c, b in (("MDUM", c_dum, b_dum), ("MREF", c_ref, b_ref)):
        lane_l = round(x + VIA, 6)
        x_dev = round(lane_l + LANE_GAP - b.x0, 6)
        lanes.append(lane_l)
        placed[key] = (c, x_dev)
        x = round(x_dev + b.x1 + LANE_GAP - VIA, 6)
    lane_r = round(x + VIA, 6)                       # right lane of MREF: its diode connection
    x_res = round(lane_r + LANE_GAP - b_res.x0, 6)
    width = math.ceil((x_res + b_res.x1 + T.edge_keepout_um) / T.width_quantum_um - 1e-9) * T.width_quantum_um
    cell = slice_frame(name, round(width, 6), vb=True)

    P = {}
    for key, (c, x_dev) in placed.items():
        y0 = snap_up(T.vb_y_um + port(c, "G").rect.cy)
        at = place(cell, c, Placement(x_dev, y0, mirror_x=True))
        P[key] = {k: port(c, k, at).rect for k in ("S", "G", "D")}
        if port(c, "D").layer == "Metal1":      # a single drain strip: lift it to Metal2 in place
            P[key]["D"] = via12_m2_vertical(cell, round(P[key]["D"].cx, 6), round(P[key]["D"].cy, 6))
        via12(cell, round(P[key]["G"].cx, 6), T.vb_y_um, m1_along_x=True)          # gate on the VB track

    # inner diffusion to VSS: MDUM by its left lane, MREF by its left lane
    for key, lane in (("MDUM", lanes[0]), ("MREF", lanes[1])):
        d = P[key]["D"]
        rect(cell, "Metal2", Rect(round(min(d.x0, lane - 0.145), 6), d.y0, round(max(d.x1, lane + 0.145), 6), d.y1))
        via12(cell, lane, round(d.cy, 6))
        wire(cell, "Metal1", lane, round(d.cy, 6), lane, 0.0)

    # MREF diode: outer strap (top) down the right lane to the VB track
    s_ref = P["MREF"]["S"]
    rect(cell, "Metal1", Rect(s_ref.x0, s_ref.y0, round(lane_r + VIA, 6), s_ref.y1))
    wire(cell, "Metal1", lane_r, round(s_ref.cy, 6), lane_r, T.vb_y_um)
    via12(cell, lane_r, T.vb_y_um)

    # reference resistor: bottom head onto the MREF strap (node VB), top head on the VDD rail
    plus = port(res, "PLUS").rect
    at = place(cell, res, Placement(x_res, round(s_ref.cy + 1.0 - plus.y0, 6)))
    head, top = port(res, "PLUS", at).rect, port(res, "MINUS", at).rect
    wire(cell, "Metal1", lane_r, round(s_ref.cy, 6), lane_r, round(head.cy, 6))
    rect(cell, "Metal1", Rect(round(lane_r - VIA, 6), head.y0, head.x1, head.y1))
    wire(cell, "Metal1", round(top.cx, 6), round(top.cy, 6), round(top.cx, 6), T.height_um, width_um=2 * rule("M1.a"))

    # IOUT: the dummy tail's outer strap up to a pin column above it
    s_dum = P["MDUM"]["S"]
    column = math.floor((s_dum.cx - T.column_offset_um) / T.column_pitch_um)
    xc = T.column_x(column)
    pin_via_y = round(T.pin_y_um - T.pin_pad[1] / 2 + rule("V1.a") / 2 + rule("M2.c1"), 6)
    wire(cell, "Metal1", xc, round(s_dum.cy, 6), xc, pin_via_y)
    via12_m2_vertical(cell, xc, pin_via_y)
    signal_pin(cell, "IOUT", column)
    return cell


CELLS = {"bias_vb": bias_vb}


def lef_text(name: str) -> str:
    from ..views import PinSpec, lef
    specs = {"VB": PinSpec("OUTPUT", "ANALOG"), "IOUT": PinSpec("OUTPUT", "ANALOG"),
             "VDD": PinSpec("INOUT", "POWER"), "VSS": PinSpec("INOUT", "GROUND")}
    return lef(CELLS[name](), specs, cls="BLOCK")
