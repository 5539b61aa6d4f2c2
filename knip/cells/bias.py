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
from ..wiring import bar_to_lane, via12, via12_m2_vertical, wire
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
        bar_to_lane(cell, P[key]["D"], lane, 0.0)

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


# The stated DC operating point: the hand-written schematic's values (design intent), with the
# tolerances the extracted slice must meet (+-30 mV on VB, +-20 % on the mirrored current).
IOUT_TEST_V = 0.3                    # drain of the dummy tail in the test: a tail's drain in a running latch
TARGETS = {"typ": {"vb_v": (0.85, 0.03), "iout_ma": (2.35, 0.47)},
           "slow": {"vb_v": (0.82, 0.03), "iout_ma": (1.62, 0.32)}}


def dc_point(netlist: str, corner, workdir) -> dict[str, float]:
    """VB and the dummy tail's current with IOUT held at IOUT_TEST_V, from any netlist of bias_vb."""
    from pathlib import Path
    from .. import sim
    from ..netlist import subckt_ports
    vdd = 1.2 * corner.vdd_scale
    node = {"VDD": "vdd", "VSS": "0", "VB": "vb", "IOUT": "iout"}
    body = (f"Vdd vdd 0 {vdd}\nVout iout 0 {IOUT_TEST_V}\n"
            f"XB {' '.join(node[p] for p in subckt_ports(netlist, 'bias_vb'))} bias_vb\n")
    log = sim.run(sim.deck("bias_vb DC", corner, body, includes=[netlist], control="op\nprint v(vb)\nprint i(vout)"),
                  Path(workdir), f"bias_dc_{corner.name}")
    m = sim.measurements(log, ["v(vb)", "i(vout)"])
    return {"vb_v": round(m["v(vb)"], 4), "iout_ma": round(-m["i(vout)"] * 1e3, 4)}


def without_wiring_of(netlist: str, net: str) -> str:
    """An extracted (Magic R+C) netlist with the wiring resistors of one net shorted, to see what they cost."""
    out = []
    for line in netlist.splitlines():
        w = line.split()
        if w and w[0][0].upper() == "R" and len(w) >= 4 and w[1].split(".")[0] == net == w[2].split(".")[0]:
            line = " ".join(w[:3] + ["1e-3"])
        out.append(line)
    return "\n".join(out) + "\n"


def datasheet_text(name: str) -> str:
    from .. import bench, catalog, sim
    from ..kit import BUILD
    from ..netlist import for_ngspice
    net = bench.extracted(name).netlist
    schematic = for_ngspice(catalog.entry(name).netlist())
    rows = ["| corner | VB (V) | stated | dummy tail current at IOUT = 0.3 V (mA) | stated | schematic | extracted, VSS wiring shorted |",
            "|---|---|---|---|---|---|---|"]
    for corner_name, corner in (("typ", sim.TYPICAL), ("slow", sim.SLOW)):
        m = dc_point(net, corner, BUILD / "char" / name)
        ideal = dc_point(schematic, corner, BUILD / "char" / name / "schematic")
        no_vss = dc_point(without_wiring_of(net, "VSS"), corner, BUILD / "char" / name / "vss_shorted")
        t = TARGETS[corner_name]
        rows.append(f"| {corner_name} ({corner.mos}/{corner.res}, {corner.temp_c:g} C, {1.2 * corner.vdd_scale:.2f} V) "
                    f"| {m['vb_v']:.3f} | {t['vb_v'][0]} +- {t['vb_v'][1]} | {m['iout_ma']:.3f} | {t['iout_ma'][0]} +- {t['iout_ma'][1]} "
                    f"| {ideal['iout_ma']:.3f} | {no_vss['iout_ma']:.3f} |")
    s = SIZES
    return "\n".join([
        f"# {name}", "",
        "VB reference for the CML tails, one slice of the differential template. It is rppd-set: RREF "
        f"({s.res_w_um:g} x {s.res_l_um:g} um rppd) from VDD feeds the diode-connected MREF ({s.ref_w_um:g} / "
        f"{TAIL_SIZES.l_um:g} um); every latch tail ({TAIL_SIZES.tail_w_um:g} um, {TAIL_SIZES.tail_w_um / SIZES.ref_w_um:g}x MREF) on the row "
        "mirrors it through the VB track. "
        "Being rppd-set, the current follows the supply and the resistor corner; the tail is a short-channel "
        "mirror, so its current also follows its own drain voltage. MDUM, a copy of the tail, brings its drain out "
        "on IOUT for the test below. Views: `bias_vb.spice` (hand-written), `bias_vb.lef`. Generator: `knip/cells/bias.py`.",
        "", "## DC test (extracted, Magic R+C)", "", *rows, "",
        "The test (`tests/test_bias.py`) holds IOUT at 0.3 V and checks both figures against the stated values, "
        "which are the hand-written schematic's. The extracted mirror gives less current than the schematic at the "
        "same VB; most of the loss is the resistance of the mirror's source wiring to the VSS rail (the last column: "
        "the same extracted netlist with its VSS wiring resistors shorted).", ""])
