"""bias_ecl: the VB reference for the ECL tails (knip.cells.ecl), on the differential template.

RREF from VDD feeds a diode-connected npn13G2 QREF with emitter degeneration RER; VB is its base.
Every ecl_lat tail (npn13G2 Nx=1 with degeneration RE) on the VB track mirrors it, the current ratio
set by RER / RE. The CML reference (bias_vb) cannot serve: its VB is an NMOS gate voltage near 0.55 V,
an npn tail with degeneration needs about 1.2 V.

There is no dummy tail in the cell, unlike bias_vb: the shared divider bench leaves a reference's other
pins open, and an npn dummy with an open collector saturates and draws its whole emitter current out
of VB; its current is measured instead on a replica tail beside the extracted cell (knip.cells.ecl).

Layout: QREF in the lower npn row (ring under the VSS rail, as in ecl_lat), RER and RREF to its right."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from .. import primitives as prim
from ..layout import Placement, Rect, bbox, place, port, rect, snap_up
from ..rules import grid_um, rule
from ..template import TEMPLATE as T, slice_frame
from ..wiring import via12, wire
from .ecl import (PSD_OUT, RES_CLEAR, RING_OUT, TRANS, draw_tie, merge_layer, resistor, row_y, tie_edges, to_vdd,
                  via_pair)


@dataclass(frozen=True)
class BiasEclSizes:
    ref_w_um: float = 0.5        # RREF (VDD to VB)
    ref_l_um: float = 5.0
    degen_w_um: float = 0.5      # RER (QREF emitter to VSS)
    degen_l_um: float = 1.3


SIZES = BiasEclSizes()
RES_GAP = rule("Sal.b")          # between the two resistors' SalBlock


def _x_ref() -> tuple[float, tuple[float, float]]:
    """QREF's emitter x: the leftmost on the grid whose widened ring keeps the edge keep-out."""
    x = snap_up(T.edge_keepout_um + PSD_OUT - TRANS.x0)
    while True:
        tie = tie_edges(x + TRANS.x0 - RING_OUT, x + TRANS.x1 + RING_OUT)
        if tie[0] - rule("npnG2.c") >= T.edge_keepout_um - 1e-9:
            return x, tie
        x = round(x + grid_um(), 6)


def bias_ecl(name: str = "bias_ecl", s: BiasEclSizes = SIZES) -> gdstk.Cell:
    yb, _ = row_y()
    x_q, tie = _x_ref()
    rer = prim.rppd(w_um=s.degen_w_um, l_um=s.degen_l_um)
    rref = prim.rppd(w_um=s.ref_w_um, l_um=s.ref_l_um)
    x_rer = round(max(x_q + TRANS.x1 + PSD_OUT, tie[1] + rule("npnG2.c")) + RES_CLEAR, 6)
    x_rref = round(x_rer + bbox(rer).w + RES_GAP, 6)
    width = math.ceil((x_rref + bbox(rref).w + T.edge_keepout_um) / T.width_quantum_um - 1e-9) * T.width_quantum_um
    cell = slice_frame(name, round(width, 6), vb=True)

    npn = prim.npn13G2(nx=1)
    at = place(cell, npn, Placement(x_q, yb))
    c, b, e = (port(npn, k, at).rect for k in "CBE")
    draw_tie(cell, yb, tie)
    # diode: base straight down to the VB track, collector out to the right and down to it
    wire(cell, "Metal1", x_q, round(b.cy, 6), x_q, T.vb_y_um)
    via12(cell, x_q, T.vb_y_um, m1_along_x=True)
    x_c = round(c.x1 + rule("M1.b") + 2 * rule("M1.a"), 6)
    rect(cell, "Metal1", Rect(c.x0, c.y0, round(x_c + rule("M1.a") / 2, 6), c.y1))
    wire(cell, "Metal1", x_c, round(c.cy, 6), x_c, T.vb_y_um)
    via12(cell, x_c, T.vb_y_um, m1_along_x=True)
    # RER: MINUS level with the emitter, PLUS to the VSS rail
    minus_dy = port(rer, "MINUS").rect.cy - port(rer, "PLUS").rect.cy
    plus, minus = resistor(cell, rer, x_rer, round(yb - minus_dy, 6))
    rect(cell, "Metal2", Rect(e.x1, round(yb - rule("M2.a"), 6), round(minus.cx, 6), round(yb + rule("M2.a"), 6)))
    via_pair(cell, round(minus.cx, 6), yb, along_y=True)
    wire(cell, "Metal1", round(plus.cx, 6), round(plus.cy, 6), round(plus.cx, 6), 0.0, width_um=2 * rule("M1.a"))
    # RREF: PLUS on the VB track, MINUS to VDD
    plus, minus = resistor(cell, rref, x_rref, round(T.vb_y_um + 2 * rule("M2.a") + rule("M2.b") - port(rref, "PLUS").rect.y0 + port(rref, "PLUS").rect.cy, 6))
    wire(cell, "Metal1", round(plus.cx, 6), round(plus.cy, 6), round(plus.cx, 6), T.vb_y_um)
    via12(cell, round(plus.cx, 6), T.vb_y_um, m1_along_x=True)
    to_vdd(cell, minus)
    merge_layer(cell, "Metal2")
    return cell


CELLS = {"bias_ecl": bias_ecl}


def lef_text(name: str) -> str:
    from ..views import PinSpec, lef
    specs = {"VB": PinSpec("OUTPUT", "ANALOG"), "VDD": PinSpec("INOUT", "POWER"), "VSS": PinSpec("INOUT", "GROUND")}
    return lef(CELLS[name](), specs, cls="BLOCK")


def datasheet_text(name: str) -> str:
    from ..bench import EXTRACTOR
    from .ecl import REPLICA_VCE_V, bias_table
    s = SIZES
    return "\n".join([
        f"# {name}", "",
        "VB reference for the `ecl_lat` / `ecl_div2` tails on the KNIP differential slice template. Views beside "
        f"this file: `{name}.spice` (hand-written schematic), `{name}.lef` (block LEF). Generator: "
        "`knip/cells/bias_ecl.py`.", "",
        "## Circuit", "",
        f"RREF (rppd {s.ref_w_um:g} x {s.ref_l_um:g} um) from VDD feeds QREF, an npn13G2 Nx=1 with collector and "
        f"base on VB and emitter degeneration RER (rppd {s.degen_w_um:g} x {s.degen_l_um:g} um). Each tail (npn13G2 "
        "and RE of `ecl_lat`) mirrors it through the VB track; the degeneration sets the current ratio. Pins VB "
        "(output, Metal2 track of the template), VDD, VSS. The CML reference `bias_vb` cannot serve: its VB is "
        "an NMOS gate voltage, an npn tail with degeneration needs one VBE plus the degeneration drop. The VB "
        "tracks of the two families must not meet in one row.", "",
        "## DC test (extracted, both corners)", "",
        f"The {EXTRACTOR} netlist of this cell drives a replica tail (the npn13G2 and RE of `ecl_lat`) whose "
        f"collector is held {REPLICA_VCE_V:g} V above the top of its degeneration, as the latch's tail node is. "
        "There is no dummy tail in the cell: the shared divider bench leaves a reference's other pins open, and "
        "an npn with an open collector saturates and pulls its emitter current out of VB.", "",
        *bias_table(), ""])
