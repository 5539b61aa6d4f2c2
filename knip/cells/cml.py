"""CML latches and divide-by-2 cells, with tail (cml_*_tail) and without (cml_*_pseudo).

One latch is one slice of the differential template (12.60 um high). Devices, bottom to top:
  row 0  tail MT (tail variant only), mirrored so that its gate strap lands on the VB track and its
         outer diffusion strap is the tail node T under the clock pair;
  row 1  clock pair MC (CK, drain A) and MCB (CKB, drain B), sources on T (or VSS without tail);
  row 2  data pair MD/MDB on A and latch pair MLB/MLA on B, drains on two Metal2 lines (Q, QB);
         load resistors RQ/RQB at the two ends, their tops strapped to the VDD rail.
Drains of row 1 reach row 2 through side lanes (A left, B right); clock gates rise through the gap
between the pairs. Pins D/DB, CK/CKB and Q/QB sit in adjacent Metal3 columns above what they drive."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import measurements, primitives as prim
from ..layout import Placement, Rect, bbox, place, port, ports, rect, snap_down, snap_up
from ..rules import rule
from ..template import TEMPLATE as T, signal_pin, slice_frame
from ..wiring import bar_to_lane, via12, via12_m2_vertical, wire


@dataclass(frozen=True)
class LatchSizes:
    """Widths in um, L = l_um everywhere; the loads are rppd load_w_um x load_l_um."""
    tail_w_um: float = 16.0
    tail_ng: int = 8
    clock_w_um: float = 8.0
    clock_ng: int = 4
    data_w_um: float = 6.0
    data_ng: int = 2
    latch_w_um: float = 6.0
    latch_ng: int = 2
    load_w_um: float = 1.0
    load_l_um: float = 2.0
    l_um: float = 0.13


TAIL_SIZES = LatchSizes(tail_w_um=22.0, tail_ng=11, clock_w_um=14.0, clock_ng=7, data_w_um=15.0, data_ng=5,
                        latch_w_um=6.0, latch_ng=2, load_w_um=1.0, load_l_um=2.4)
PSEUDO_SIZES = LatchSizes(clock_w_um=12.0, clock_ng=3, data_w_um=24.0, data_ng=6, latch_w_um=8.0, latch_ng=2,
                          load_w_um=1.0, load_l_um=1.92)

VIA = rule("V1.a") / 2 + rule("V1.c")          # half-width of a Via1 Metal1 landing
CLEAR = rule("M1.b")


def _column_at_or_after(x: float) -> int:
    return math.ceil((x - T.column_offset_um) / T.column_pitch_um - 1e-9)


def _pair_columns(left_strap: Rect, right_strap: Rect) -> int:
    """A column k such that the left device's gate reaches k and the right one's k + 1."""
    lo = left_strap.x1 + VIA + CLEAR - T.column_pitch_um + 1e-6   # k+1 clear of the left strap
    return _column_at_or_after(max(lo, left_strap.x0 + VIA))


def cml_lat(name: str, *, tail: bool, s: LatchSizes) -> gdstk.Cell:
    nmos = lambda w, ng: prim.sg13_lv_nmos(w_um=w, l_um=s.l_um, ng=ng)
    if abs(s.data_w_um / s.data_ng - s.latch_w_um / s.latch_ng) > 1e-9:
        raise ValueError(f"{name}: data and latch pairs need one finger width (the Q/QB lines cross both)")
    strips = lambda w, ng: prim.sg13_lv_nmos(w_um=w, l_um=s.l_um, ng=ng, drain_bar=False)
    c_mc, c_d, c_l = nmos(s.clock_w_um, s.clock_ng), strips(s.data_w_um, s.data_ng), strips(s.latch_w_um, s.latch_ng)
    c_mt = nmos(s.tail_w_um, s.tail_ng)
    load = prim.rppd(w_um=s.load_w_um, l_um=s.load_l_um)
    b_mc, b_d, b_l, b_mt, b_r = bbox(c_mc), bbox(c_d), bbox(c_l), bbox(c_mt), bbox(load)
    gap = 0.5                                    # between the two devices of a pair (Activ, poly, Metal1)
    lane_gap = VIA + CLEAR + 0.1                 # lane centre to a device's outline

    # -- rows, bottom to top (row 1 sits on the tail's mirrored outer strap when there is a tail) --
    y0 = snap_up(T.vb_y_um + port(c_mt, "G").rect.cy)          # tail mirrored: its gate strap on the VB track
    if tail:   # clock-pair poly ends Gat.b above the tail's; a Metal1 bridge joins the source straps (node T)
        y1 = round(y0 + 2 * rule("Gat.c") + rule("Gat.b"), 6)
    else:      # clock-pair source straps on the VSS rail
        y1 = snap_up(T.rail_width_um / 2 + rule("M1.b") - port(c_mc, "S").rect.y0)
    y2 = snap_up(y1 + b_mc.y1 + rule("Gat.b") - min(b_d.y0, b_l.y0))

    # -- x: row 2 left to right --
    x = T.edge_keepout_um
    x_rq = round(x - b_r.x0, 6)
    lane_a = round(x_rq + b_r.x1 + lane_gap, 6)
    x_md = round(lane_a + lane_gap - b_d.x0, 6)
    x_mdb = round(x_md + b_d.w + gap, 6)
    g_mc = port(c_mc, "G").rect
    # the CK column: right of the data pair, and far enough right that MC (its gate strap ending at
    # the column) clears the A lane
    ck_col = max(_column_at_or_after(x_mdb + b_d.x1 + lane_gap),
                 _column_at_or_after(lane_a + lane_gap - b_mc.x0 + g_mc.x1))
    ck = T.column_x(ck_col)
    x_mc = round(ck - g_mc.x1, 6)
    x_mcb = round(x_mc + b_mc.x1 + rule("Act.b") + 0.15 - b_mc.x0, 6)
    q_lane = T.column_x(ck_col + 2)
    x_mlb = round(q_lane + lane_gap - b_l.x0, 6)
    x_mla = round(x_mlb + b_l.w + gap, 6)
    qb_lane = round(max(x_mla + b_l.x1, x_mcb + b_mc.x1) + lane_gap, 6)     # also the B lane, below
    b_lane = qb_lane
    x_rqb = round(qb_lane + lane_gap - b_r.x0, 6)
    width = math.ceil((x_rqb + b_r.x1 + T.edge_keepout_um) / T.width_quantum_um - 1e-9) * T.width_quantum_um
    cell = slice_frame(name, round(width, 6), vb=True)

    dev = {"MC": (c_mc, Placement(x_mc, y1)), "MCB": (c_mc, Placement(x_mcb, y1)),
           "MD": (c_d, Placement(x_md, y2)), "MDB": (c_d, Placement(x_mdb, y2)),
           "MLB": (c_l, Placement(x_mlb, y2)), "MLA": (c_l, Placement(x_mla, y2))}
    if tail:
        x_mt = round((x_mc + x_mcb + b_mc.x1) / 2 - (b_mt.x0 + b_mt.x1) / 2, 6)
        dev["MT"] = (c_mt, Placement(x_mt, y0, mirror_x=True))
    for c, at in dev.values():
        place(cell, c, at)
    P = {k: {t: port(c, t, at).rect for t in ("S", "G", "D")} for k, (c, at) in dev.items()}
    drains = {k: [p.rect for p in ports(c, at)["D"]] for k, (c, at) in dev.items()}

    # row 2 sources: A (data pair) out to the A lane, B (latch pair) out to the B lane
    sa, sb = P["MD"]["S"], P["MDB"]["S"]
    rect(cell, "Metal1", Rect(round(lane_a - VIA, 6), sa.y0, sb.x1, sa.y1))
    sa, sb = P["MLB"]["S"], P["MLA"]["S"]
    rect(cell, "Metal1", Rect(sa.x0, sa.y0, round(b_lane + VIA, 6), sa.y1))
    for dv, lane, s_bar in (("MC", lane_a, P["MD"]["S"]), ("MCB", b_lane, P["MLA"]["S"])):
        bar_to_lane(cell, P[dv]["D"], lane, round(s_bar.cy, 6))

    # Q / QB lines across row 2 through the drain strips, the loads at the two ends
    # the two lines as far apart as the drain strips allow: their coupling is differential (Miller)
    strip = port(c_d, "D").rect
    y_q = snap_up(y2 + strip.y0 + 0.6)
    y_qb = snap_down(y2 + strip.y1 - 0.6)
    lines = {"Q": (y_q, ["MDB", "MLA"], x_rq, q_lane), "QB": (y_qb, ["MD", "MLB"], x_rqb, qb_lane)}
    for net, (y, drain_devs, rx, lane) in lines.items():
        plus = port(load, "PLUS").rect
        at = place(cell, load, Placement(rx, round(y - plus.cy, 6)))
        head, top = port(load, "PLUS", at).rect, port(load, "MINUS", at).rect
        xs = [round(r.cx, 6) for d in drain_devs for r in drains[d]] + [lane]
        for xv in xs:
            via12(cell, xv, y)
        via12(cell, round(head.cx, 6), y, m1_along_x=True)
        xs.append(round(head.cx, 6))
        wire(cell, "Metal2", min(xs), y, max(xs), y)
        wire(cell, "Metal1", round(top.cx, 6), round(top.cy, 6), round(top.cx, 6), T.height_um, width_um=2 * rule("M1.a"))

    # gates up to the pins
    pin_via_y = round(T.pin_y_um - T.pin_pad[1] / 2 + rule("V1.a") / 2 + rule("M2.c1"), 6)

    def riser(net: str, column: int, y_from: float) -> None:
        xc = T.column_x(column)
        wire(cell, "Metal1", xc, y_from, xc, pin_via_y)
        via12_m2_vertical(cell, xc, pin_via_y)
        signal_pin(cell, net, column)

    def strap_to(g: Rect, xs: list[float]) -> None:
        rect(cell, "Metal1", Rect(round(min([g.x0] + [v - VIA for v in xs]), 6), g.y0,
                                  round(max([g.x1] + [v + VIA for v in xs]), 6), g.y1))

    for left, right, nets in (("MD", "MDB", ("D", "DB")), ("MLB", "MLA", ("Q", "QB"))):
        k = _pair_columns(P[left]["G"], P[right]["G"])
        for dv, kk, net in ((left, k, nets[0]), (right, k + 1, nets[1])):
            g = P[dv]["G"]
            lane = {"MLB": q_lane, "MLA": qb_lane}.get(dv)
            strap_to(g, [T.column_x(kk)] + ([lane] if lane else []))
            riser(net, kk, round(g.cy, 6))
            if lane:
                wire(cell, "Metal1", lane, lines["Q" if dv == "MLB" else "QB"][0], lane, round(g.cy, 6))
    g = P["MC"]["G"]
    strap_to(g, [ck])
    riser("CK", ck_col, round(g.cy, 6))
    # CKB: from MCB's strap up one Metal2 jog to its column, clear of the CK strap
    g = P["MCB"]["G"]
    xv = round(g.x0 + VIA, 6)
    y_jog = round(g.cy + 0.5, 6)
    via12(cell, xv, round(g.cy, 6))
    wire(cell, "Metal2", xv, round(g.cy, 6), xv, y_jog)
    ckb = T.column_x(ck_col + 1)
    wire(cell, "Metal2", ckb, y_jog, xv, y_jog)
    via12(cell, ckb, y_jog)
    riser("CKB", ck_col + 1, y_jog)

    if tail:
        t = P["MT"]
        rect(cell, "Metal1", Rect(P["MC"]["S"].x0, t["S"].y0, P["MCB"]["S"].x1, max(t["S"].y1, P["MC"]["S"].y0)))  # T
        via12(cell, round(t["G"].cx, 6), T.vb_y_um, m1_along_x=True)                           # gate on VB
        x_mt = dev["MT"][1].x
        for lane in (round(x_mt + b_mt.x0 - lane_gap, 6), round(x_mt + b_mt.x1 + lane_gap, 6)):   # inner diffusion: VSS
            bar_to_lane(cell, t["D"], lane, 0.0)
    else:
        for dv in ("MC", "MCB"):
            sb = P[dv]["S"]
            rect(cell, "Metal1", Rect(sb.x0, 0.0, sb.x1, sb.y1))
    return cell


CELLS = {
    "cml_lat_tail": lambda: cml_lat("cml_lat_tail", tail=True, s=TAIL_SIZES),
    "cml_lat_pseudo": lambda: cml_lat("cml_lat_pseudo", tail=False, s=PSEUDO_SIZES),
}


def lef_pins(cell: gdstk.Cell) -> dict:
    """The LEF pin specs of a latch or divider cell (pins it has: D/DB only on latches)."""
    from ..views import PinSpec, pin_shapes
    specs = {"CK": PinSpec("INPUT", "CLOCK"), "CKB": PinSpec("INPUT", "CLOCK"), "D": PinSpec("INPUT"),
             "DB": PinSpec("INPUT"), "Q": PinSpec("OUTPUT"), "QB": PinSpec("OUTPUT"), "VB": PinSpec("INPUT", "ANALOG"),
             "VDD": PinSpec("INOUT", "POWER"), "VSS": PinSpec("INOUT", "GROUND")}
    return {k: v for k, v in specs.items() if k in pin_shapes(cell)}


# Floorplan of every differential ÷2, measured on the extracted ecl_div2 (Magic R+C, tt, 400 mV): with the
# slave as drawn beside the master, pair trunks side by side and Q/QB led out to the right edge it toggled
# to 65.6 GHz, the output nets carrying 24 fF to ground and 14 fF to each other; an empty track between a
# pair's trunks gave 77.1 GHz, the slave mirrored (the pins of both latches, right of a latch's centre,
# then face each other across the shared edge) with the slave's own Q/QB pads as the pins 79.9 GHz. Three
# tracks apart gained nothing more (78.5 GHz). cml_div2_tail went from 7.27 to 7.83 GHz, pseudo 9.37 to 10.30.
# Then (ecl_div2 at 2.2 um loads, highest contiguous toggle rate on a 1 GHz grid, Magic R+C, tt, 400 mV): the
# slave's Q/QB pair first, on the lowest tracks (shortest branches; it is the output, with the bench load),
# each pair balanced by a stub instead of a crossover, four tracks between true and complement and two empty
# tracks above each pair (the master's pair no longer runs beside one side of the slave's): 90 -> 96 GHz.
# By toggle-rate bisection: with two tracks between true and complement 93.2 GHz, three 95.1-95.4, four and
# five 96.0; the master's pair first 92.6; one track (side by side) 82.4; the clock pair first (as before) 88.1.
PAIR_GAP_TRACKS = 4
PAIR_SEPARATION_TRACKS = 2
ROUTE_FIRST = ("q", "mq")


def _placements(w: float) -> dict[str, Placement]:
    return {"master": Placement(0.0, 0.0), "slave": Placement(2 * w, 0.0, mirror_y=True)}


def div2_routing(latch: gdstk.Cell, latch_lef: str | None = None):
    """The channel routing of a ÷2 made of `latch`: master at x = 0, slave mirrored and abutted to its right.

    The router reads the latch's pins from its LEF (`latch_lef`, written from the layout when not given)
    and its result is checked against that intent before anything is drawn. Returns the routing and the
    pads (instance.PIN -> (net, Metal2 rect))."""
    from .. import router
    from ..views import lef

    w = _slice_width(latch)
    latch_lef = latch_lef or lef(latch, lef_pins(latch))
    at = _placements(w)
    wiring = {
        # master transparent while CK is low, slave while it is high: Q toggles after CK rises
        "master": {"CK": "ckb", "CKB": "ck", "D": "qb", "DB": "q", "Q": "mq", "QB": "mqb"},
        "slave": {"CK": "ck", "CKB": "ckb", "D": "mq", "DB": "mqb", "Q": "q", "QB": "qb"},
    }
    terms, pads = [], {}
    for inst, nets in wiring.items():
        t, p = router.lef_terminals(latch_lef, instance=inst, at=at[inst], nets=nets)
        terms += t
        pads.update(p)
    terms += [router.Terminal("ck", 0.0, exit="left"), router.Terminal("ckb", 0.0, exit="left")]
    routing = router.route(terms, pairs=[("ck", "ckb"), ("mq", "mqb"), ("q", "qb")], x_min=0.0, x_max=2 * w,
                           pair_gap_tracks=PAIR_GAP_TRACKS, pair_separation_tracks=PAIR_SEPARATION_TRACKS,
                           first=ROUTE_FIRST, stub_before_cross=True)
    problems = router.connectivity_problems(routing, pads)
    if problems:
        raise router.RouteError("; ".join(problems))
    return routing, pads


def cml_div2(name: str, latch: gdstk.Cell, latch_lef: str | None = None) -> gdstk.Cell:
    """Master and slave latches (master transparent while CK is low, slave while it is high, so Q toggles
    after each rising edge of CK; slave QB fed back to master D) abutted in a row,
    the slave mirrored; the channel router wires CK/CKB in from the left, the master's Q/QB to the slave's
    D/DB and the slave's Q/QB back to the master's D/DB, pairs length-matched. The slave's Q/QB pads are
    the divider's output pins."""
    from ..layout import pin

    w = _slice_width(latch)
    routing, pads = div2_routing(latch, latch_lef)
    cell = gdstk.Cell(name)
    for at in _placements(w).values():
        place(cell, latch, at)
    routing.draw(cell)
    routing.label_exits(cell, {"ck": "CK", "ckb": "CKB"})
    for net in ("Q", "QB"):
        pin(cell, "Metal2", net, pads[f"slave.{net}"][1])
    half = T.rail_width_um / 2
    pin(cell, "Metal1", "VSS", Rect(0.0, -half, 2 * w, half))
    pin(cell, "Metal1", "VDD", Rect(0.0, round(T.height_um - half, 6), 2 * w, round(T.height_um + half, 6)))
    vb = rule("M2.a") / 2
    pin(cell, "Metal2", "VB", Rect(0.0, round(T.vb_y_um - vb, 6), 2 * w, round(T.vb_y_um + vb, 6)))
    top = math.ceil(routing.channel_top_um / T.track_pitch_um - 1e-9) * T.track_pitch_um
    rect(cell, "prBoundary.boundary", Rect(0.0, 0.0, round(2 * w, 6), round(top, 6)))
    return cell


def _slice_width(latch: gdstk.Cell) -> float:
    from ..views import boundary
    x0, _, x1, _ = boundary(latch)
    return round(x1 - x0, 6)


def _div2(name: str, tail: bool) -> gdstk.Cell:
    latch = CELLS["cml_lat_tail" if tail else "cml_lat_pseudo"]()
    return cml_div2(name, latch)


CELLS["cml_div2_tail"] = lambda: _div2("cml_div2_tail", True)
CELLS["cml_div2_pseudo"] = lambda: _div2("cml_div2_pseudo", False)


def lef_text(name: str) -> str:
    """Block LEF of a latch or divider, Metal2 signal pins, written from its layout."""
    from ..views import lef
    cell = CELLS[name]()
    return lef(cell, lef_pins(cell), cls="BLOCK")


NOTES = {
    "tail": """\
**Why these sizes (1.2 V, with tail).** Chosen by a schematic-level search (kit models, 15-27 fF per output
node for the wiring, hold checked with a 1 GHz, 1.2 V input at mos_tt and at mos_ss, 125 C, 1.08 V) and then
on the extracted layout (Magic R+C). The kit's sg13_lv_nmos reaches its peak fT (about 63 GHz at VDS 0.6 V,
45 GHz at 0.3 V) only at 0.2-0.35 mA/um, i.e. VGS 1.0-1.15 V; under a three-high stack at 1.2 V the pairs run
at 0.03-0.08 mA/um (VGS 0.65-0.8 V, fT 25-45 GHz, gm/Id 6-9 /V). A latch regenerates only while gm/Id x
swing / 2 stays above about 1.3, so the swing cannot drop to 300-400 mV: loads of 300-500 ohm at peak-fT
density gave a loop gain below 1 and the outputs collapsed to 20-50 mV. What did help: a cross-coupled pair
well under half the data pair (6 vs 15 um), a clock pair as wide as the data pair, a wide tail (22 um, on
`bias_vb`'s VB, 5.5x its MREF) that runs near triode so the pairs get the headroom, the clock common mode at
0.8 V, and 3 um data fingers (a narrower slice, so shorter Q/QB lines). Loads 1 x 2.4 um rppd (about 690 ohm; 2.1 um was as fast at tt but lost the 200 mV band at ss).

**Against the 24 GHz target.** Not met. Schematic level (15 fF per output node): the best sizing that still
holds divides 200 mV up to 16 GHz at tt (400 mV: 18 GHz), and 20 GHz with no wiring at all. After extraction each output node carries about 14 fF to ground and 6 fF to its
complement (about 26 fF effective), which brings it to the figures below. The 24 GHz stage is the ECL rival's.""",
    "pseudo": """\
**Why these sizes (1.2 V, without tail).** The clock pair's sources sit on VSS, so the latch current
is set by the clock's common mode (0.75 V at tt) rather than by VB; the headroom a tail would take
biases the pairs harder. Chosen like the tail variant (schematic search with a hold check at tt and ss, then
the extracted layout): the data pair (24 um) is three times the cross-coupled pair (8 um), which only has to
hold; 4 um fingers keep the slice narrow (the output wiring is the largest capacitance on Q/QB); loads are
1 x 1.92 um rppd (about 560 ohm). The clock common mode is 0.75 V: at 0.8-0.85 V the clock's low level left
the data pair on enough that the latch did not hold against a full-swing D at tt. A 4 um cross-coupled pair reached 16 GHz at 200 mV (extracted, tt) but no
longer divided a 1 GHz input; at schematic level, with 15 fF per output node, the best holding sizing divides
200 mV to 18 GHz, 26 GHz only with no wiring and no hold.
The price: current, swing and speed follow the clock's common mode and amplitude, with no bias to
hold them over corners.""",
}


def _variant(name: str) -> str:
    return "tail" if name.endswith("_tail") else "pseudo"


def sizes_table(name: str) -> str:
    s = TAIL_SIZES if _variant(name) == "tail" else PSEUDO_SIZES
    rows = [("MT (tail, gate on VB)", f"{s.tail_w_um:g} / {s.l_um:g} um, {s.tail_ng} fingers") if _variant(name) == "tail" else None,
            ("MC, MCB (clock pair)", f"{s.clock_w_um:g} / {s.l_um:g} um, {s.clock_ng} fingers"),
            ("MD, MDB (data pair)", f"{s.data_w_um:g} / {s.l_um:g} um, {s.data_ng} fingers"),
            ("MLA, MLB (cross-coupled pair)", f"{s.latch_w_um:g} / {s.l_um:g} um, {s.latch_ng} fingers"),
            ("RQ, RQB (loads, rppd)", f"{s.load_w_um:g} x {s.load_l_um:g} um")]
    return "\n".join(["| device | W / L |", "|---|---|"] + [f"| {a} | {b} |" for a, b in (r for r in rows if r)])


def datasheet_text(name: str, path: Path = measurements.PATH) -> str:
    """The datasheet; its measured part from the measurements file at `path`."""
    from ..report import measured_rows
    divider = name.replace("_lat_", "_div2_")
    latch = name.replace("_div2_", "_lat_")
    kind = "divide-by-2 (master-slave, slave QB fed back)" if "div2" in name else "D latch"
    lines = [f"# {name}", "", f"CML {kind} {'with NMOS tail' if _variant(name) == 'tail' else 'without tail (pseudo-differential)'} "
             f"on the KNIP differential slice template. Views beside this file: `{name}.spice` (hand-written schematic), "
             f"`{name}.lef` (block LEF, Metal2 pins), `{name}.v` (behavioural model with specify). Generator: "
             "`knip/cells/cml.py`.", "",
             "## Pins", "", "CK/CKB (differential clock), " + ("D/DB (data), " if "lat" in name else "") +
             "Q/QB (outputs), VB (tail bias from `bias_vb`" + ("" if _variant(name) == "tail" else "; a feed-through here") +
             "), VDD/VSS (Metal1 rails).", "", "## Devices (per latch)", "", sizes_table(latch), "", NOTES[_variant(name)], "",
             f"## Measured ({divider}, extracted)", ""]
    if "lat" in name:
        lines += [f"The latch is measured in its divider `{divider}`: current per latch is half the divider's, the "
                  "clock-to-Q delay is the slave latch's, the maximum rate the divider's.", ""]
    lines += measured_rows(divider, path=path)
    if "div2" in name:
        routing, _ = div2_routing(CELLS[latch]())
        lines += ["", "## Channel routing (pairs)", "", "```", routing.report(), "```"]
    return "\n".join(lines) + "\n"


def verilog_text(name: str, path: Path = measurements.PATH) -> str:
    """The behavioural model, its delays the divider's clock-to-Q at typ from the measurements file."""
    from .. import verilog
    from ..report import verilog_delay
    delay, note = verilog_delay(name.replace("_lat_", "_div2_"), path)
    return (verilog.divider if "div2" in name else verilog.latch)(name, delay_ps=delay, note=note)
