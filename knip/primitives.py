"""Device primitives drawn with gdstk: sg13_lv_nmos/pmos, rppd, npn13G2, ntap1/ptap1.

Every dimension comes from the kit's rule table (knip.rules); each function validates its
parameters against the rule that bounds them and returns a gdstk cell whose terminal shapes
are marked as ports (knip.layout.ports)."""
from __future__ import annotations

import math

import gdstk

from .layout import Rect, cut_array, on_grid, polygon, rect, snap_down, snap_up, text
from .rules import layer, pcell, rule


def _name(*parts) -> str:
    return "_".join(str(p).replace(".", "p").replace("-", "m") for p in parts)


def _check(what: str, value: float, minimum: float, rule_name: str, unit: str = "um") -> None:
    if not on_grid(value):
        raise ValueError(f"{what} = {value} {unit} is off the {rule('grid')} um grid")
    if value < minimum - 1e-9:
        raise ValueError(f"{what} = {value} {unit} is below {rule_name} ({minimum} {unit})")


def contacts(cell: gdstk.Cell, over: Rect, enclosure_um: float) -> list[Rect]:
    """Cont cuts filling `over` with the given enclosure (Cnt.b, or Cnt.b1 in big arrays)."""
    cuts = cut_array(over.grow(-enclosure_um), rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.b1"), int(rule("Cnt.b1_nr")))
    if not cuts:
        raise ValueError(f"{cell.name}: no room for a {rule('Cnt.a')} um contact in {over}")
    for c in cuts:
        rect(cell, "Cont", c)
    return cuts


def via1_pad(cell: gdstk.Cell, cx: float, cy: float, port: str | None = None) -> Rect:
    """One Via1 centred at (cx, cy) with Metal1 and Metal2 enclosures (end enclosure along y on M1, x on M2)."""
    half = rule("V1.a") / 2
    via = Rect(round(cx - half, 6), round(cy - half, 6), round(cx + half, 6), round(cy + half, 6))
    rect(cell, "Via1", via)
    rect(cell, "Metal1", via.grow(rule("V1.c"), rule("V1.c1")))
    return rect(cell, "Metal2", via.grow(rule("M2.c1"), rule("M2.c")), port)


def _mos(kind: str, w_um: float, l_um: float, ng: int, drain_bar: bool = True) -> gdstk.Cell:
    if not isinstance(ng, int) or ng < 1:
        raise ValueError(f"ng = {ng!r}: the number of gate fingers must be a positive integer")
    _check("l", l_um, rule("Gat.a1" if kind == "nmos" else "Gat.a2"), "Gat.a1" if kind == "nmos" else "Gat.a2")
    _check("w", w_um, rule("Act.a") * ng, f"Act.a x ng ({rule('Act.a')} um per finger)")
    wf = round(w_um / ng, 6)
    if not on_grid(wf):
        raise ValueError(f"finger width w/ng = {w_um}/{ng} = {wf} um is off the {rule('grid')} um grid")

    cell = gdstk.Cell(_name(f"sg13_lv_{kind}", "w", w_um, "l", l_um, "ng", ng, *(() if drain_bar else ("strips",))))
    cw, enc = rule("Cnt.a"), rule("Cnt.c")
    # A finger narrower than a contacted Activ gets a dog-bone contact pad, which must keep Gat.d to the gate.
    column_h = max(wf, cw + 2 * enc)
    dogbone = wf < column_h
    y_col = -snap_up((column_h - wf) / 2)
    cont_to_gate = max(rule("Cnt.f"), enc + rule("Gat.d")) if dogbone else rule("Cnt.f")
    pitch = round(cw + 2 * cont_to_gate + l_um, 6)
    col_x = [round(k * pitch, 6) for k in range(ng + 1)]
    gate_x = [round(x + cw + cont_to_gate, 6) for x in col_x[:-1]]

    rect(cell, "Activ", Rect(-enc, 0, round(col_x[-1] + cw + enc, 6), wf))
    columns = []
    for x in col_x:
        column = Rect(round(x - enc, 6), y_col, round(x + cw + enc, 6), round(y_col + column_h, 6))
        if dogbone:
            rect(cell, "Activ", column)
        cuts = contacts(cell, column, enc)
        span = Rect(x, min(c.y0 for c in cuts), round(x + cw, 6), max(c.y1 for c in cuts))
        strip_h = max(span.h + 2 * rule("M1.c1"), snap_up(rule("M1.d") / cw))
        grow = snap_up((strip_h - span.h) / 2)
        columns.append(rect(cell, "Metal1", span.grow(0, grow)))

    source_cols, drain_cols = columns[0::2], columns[1::2]
    drain_pads = []
    if len(drain_cols) > 1 and drain_bar:   # several drains: join them on Metal2 over the device
        for col in drain_cols:
            drain_pads.append(via1_pad(cell, round(col.x0 + cw / 2, 6), snap_down(col.cy)))
    m1_top = max([c.y1 for c in columns] + [p.y1 - rule("M2.c1") + rule("V1.c1") for p in drain_pads])
    m1_bot = min([c.y0 for c in columns] + [p.y0 + rule("M2.c1") - rule("V1.c1") for p in drain_pads])

    # Gate: fingers joined by a poly bar above the device, contacted along its length.
    bar_h = cw + 2 * rule("Cnt.d")
    strap_h = cw
    bar_y0 = snap_up(max(wf + rule("Gat.c"),
                         y_col + column_h + rule("Gat.d"),
                         y_col + column_h + rule("Cnt.e") - rule("Cnt.d"),
                         m1_top + rule("M1.b") - rule("Cnt.d")))
    ext = snap_up(max(0.0, (bar_h - (gate_x[-1] + l_um - gate_x[0])) / 2))
    bar = rect(cell, "GatPoly", Rect(round(gate_x[0] - ext, 6), bar_y0, round(gate_x[-1] + l_um + ext, 6), round(bar_y0 + bar_h, 6)))
    for x in gate_x:
        rect(cell, "GatPoly", Rect(x, -rule("Gat.c"), round(x + l_um, 6), bar_y0))
    gcuts = contacts(cell, bar, rule("Cnt.d"))
    g_span = Rect(min(c.x0 for c in gcuts), gcuts[0].y0, max(c.x1 for c in gcuts), gcuts[0].y1)
    g_w = max(g_span.w + 2 * rule("M1.c1"), snap_up(rule("M1.d") / strap_h))
    rect(cell, "Metal1", g_span.grow(snap_up((g_w - g_span.w) / 2), 0), port="G")

    # Sources joined by a Metal1 bar below the device.
    s_top = round(m1_bot - rule("M1.b"), 6)
    s_bar = Rect(source_cols[0].x0, round(s_top - strap_h, 6), source_cols[-1].x1, s_top)
    s_bar = s_bar.grow(snap_up(max(0.0, (snap_up(rule("M1.d") / strap_h) - s_bar.w) / 2)), 0)
    rect(cell, "Metal1", s_bar, port="S")
    for col in source_cols:
        rect(cell, "Metal1", Rect(col.x0, s_top - strap_h, col.x1, col.y0))
    if drain_pads:
        rect(cell, "Metal2", Rect(drain_pads[0].x0, drain_pads[0].y0, drain_pads[-1].x1, drain_pads[-1].y1), port="D")
    else:   # each drain strip is a port of its own; the caller joins them
        for col in drain_cols:
            rect(cell, "Metal1", col, port="D")

    active = Rect(-enc, min(0.0, y_col), round(col_x[-1] + cw + enc, 6), max(wf, y_col + column_h))
    if kind == "pmos":
        y_enc = max(rule("pSD.c"), rule("pSD.i"))
        rect(cell, "pSD", Rect(round(active.x0 - rule("pSD.c"), 6), round(min(active.y0 - rule("pSD.c"), -y_enc), 6),
                               round(active.x1 + rule("pSD.c"), 6), round(max(active.y1 + rule("pSD.c"), wf + y_enc), 6)))
        rect(cell, "NWell", active.grow(rule("NW.c")), port="B")
    return cell


def sg13_lv_nmos(*, w_um: float, l_um: float, ng: int = 1, drain_bar: bool = True) -> gdstk.Cell:
    """Low-voltage NMOS: total width w_um over ng fingers; ports S (M1 bar), D (M1, or a M2 bar joining the
    drain strips when ng > 2 and drain_bar; without it every drain strip is a D port), G (M1)."""
    return _mos("nmos", w_um, l_um, ng, drain_bar)


def sg13_lv_pmos(*, w_um: float, l_um: float, ng: int = 1) -> gdstk.Cell:
    """Low-voltage PMOS in its own NWell with pSD; the well (port B) still needs an ntap1."""
    return _mos("pmos", w_um, l_um, ng)


def rppd(*, w_um: float, l_um: float) -> gdstk.Cell:
    """p+ poly resistor, straight body w_um x l_um (no bends); ports PLUS (bottom head) and MINUS (top head)."""
    _check("w", w_um, rule("Rppd.a"), "Rppd.a")
    _check("l", l_um, rule("Rppd.e"), "Rppd.e")
    cell = gdstk.Cell(_name("rppd", "w", w_um, "l", l_um))
    cw, sal_to_cont = rule("Cnt.a"), rule("Rppd.c")
    head = round(sal_to_cont + cw + rule("Cnt.d"), 6)
    rect(cell, "PolyRes", Rect(0, 0, w_um, l_um))
    rect(cell, "SalBlock", Rect(-rule("Sal.c"), 0, round(w_um + rule("Sal.c"), 6), l_um))
    for name, y0, sign in (("PLUS", 0.0, -1), ("MINUS", l_um, 1)):
        poly = Rect(0, min(y0, round(y0 + sign * head, 6)), w_um, max(y0, round(y0 + sign * head, 6)))
        rect(cell, "GatPoly", poly)
        # One contact bar per head at exactly Rppd.c from the body (the rule is a min and a max).
        cy0 = round(y0 + sign * sal_to_cont, 6) if sign > 0 else round(y0 - sal_to_cont - cw, 6)
        bar = rect(cell, "Cont", Rect(rule("Cnt.d"), cy0, round(w_um - rule("Cnt.d"), 6), round(cy0 + cw, 6)))
        metal = bar.grow(rule("CntB.h1"), max(rule("M1.c1"), rule("CntB.h1")))
        metal = metal.grow(0, snap_up(max(0.0, rule("M1.d") / metal.w - metal.h) / 2))
        rect(cell, "Metal1", metal, port=name)
    heads = Rect(-rule("Rppd.b"), round(-head - rule("Rppd.b"), 6), round(w_um + rule("Rppd.b"), 6), round(l_um + head + rule("Rppd.b"), 6))
    rect(cell, "pSD", heads)
    rect(cell, "EXTBlock", Rect(heads.x0, heads.y0, heads.x1, 0))
    rect(cell, "EXTBlock", Rect(heads.x0, l_um, heads.x1, heads.y1))
    rect(cell, "EXTBlock", Rect(-rule("Sal.c"), 0, round(w_um + rule("Sal.c"), 6), l_um))
    return cell


def tap_min_side_um(kind: str) -> float:
    """Smallest square tap that holds a contact and meets the Activ (and pSD) area rules."""
    side = max(rule("Cnt.a") + 2 * rule("Cnt.c"), math.sqrt(rule("Act.d")), math.sqrt(rule("M1.d")))
    if kind == "ptap1":
        side = max(side, math.sqrt(rule("pSD.k")) - 2 * rule("pSD.c1"))
    return snap_up(side)


def _tap(kind: str, w_um: float | None, l_um: float | None) -> gdstk.Cell:
    side = tap_min_side_um(kind)
    w_um, l_um = w_um or side, l_um or side
    smallest = round(rule("Cnt.a") + 2 * rule("Cnt.c"), 6)
    _check(f"{kind} w", w_um, smallest, "Cnt.a + 2 Cnt.c")
    _check(f"{kind} l", l_um, smallest, "Cnt.a + 2 Cnt.c")
    areas = [("Activ", w_um * l_um, "Act.d"), ("Metal1", w_um * l_um, "M1.d")]
    if kind == "ptap1":
        areas.append(("pSD", (w_um + 2 * rule("pSD.c1")) * (l_um + 2 * rule("pSD.c1")), "pSD.k"))
    for what, area, rule_name in areas:
        if area < rule(rule_name) - 1e-9:
            raise ValueError(f"{kind} {w_um} x {l_um} um: {what} area {area:.4f} um2 is below {rule_name} ({rule(rule_name)} um2)")
    cell = gdstk.Cell(_name(kind, "w", w_um, "l", l_um))
    active = rect(cell, "Activ", Rect(0, 0, w_um, l_um))
    contacts(cell, active, rule("Cnt.c"))
    rect(cell, "Metal1", active, port="TIE")
    if kind == "ptap1":
        rect(cell, "pSD", active.grow(rule("pSD.c1")))
    else:
        rect(cell, "NWell", active.grow(rule("NW.e")), port="WELL")
    return cell


def ptap1(*, w_um: float | None = None, l_um: float | None = None) -> gdstk.Cell:
    """Plain contacted substrate tie (Activ + pSD + Cont + Metal1), no device marker; default: smallest legal square."""
    return _tap("ptap1", w_um, l_um)


def ntap1(*, w_um: float | None = None, l_um: float | None = None) -> gdstk.Cell:
    """Plain contacted NWell tie (Activ in NWell + Cont + Metal1), no device marker; default: smallest legal square."""
    return _tap("ntap1", w_um, l_um)


# The npn13G2's own shapes (emitter window, base poly-free region, collector), as the kit defines
# the device; they are device geometry, not design rules, and are the same for every Nx. Offsets are
# from the emitter centre, in um. The substrate-tie ring and all spacings come from the rules.
NPN13G2_STEP_UM = 1.85
NPN13G2_SHAPES = {
    "Activ.mask": [(-0.235, -0.83), (-0.445, -0.62), (-0.925, -0.62), (-0.925, 0.98),
                   (0.925, 0.98), (0.925, -0.62), (0.445, -0.62), (0.235, -0.83)],
    "nSD.block": [(-0.975, -2.43), (-0.975, -0.9), (-0.555, -0.48), (-0.555, 0.69), (-0.305, 0.94),
                  (0.305, 0.94), (0.555, 0.69), (0.555, -0.48), (0.975, -0.9), (0.975, -2.43)],
}
NPN13G2_RECTS = {          # per emitter
    "collector_activ": Rect(-0.925, 0.98, 0.925, 1.28),
    "collector_cont": Rect(-0.825, 1.05, 0.825, 1.21),
    "base_cont": Rect(-0.76, -1.22, 0.76, -1.06),
    "emitter_metal1": Rect(-0.35, -0.785, 0.35, 0.77),
}
NPN13G2_SHARED = {         # stretched over all emitters
    "C": Rect(-0.925, 1.02, 0.925, 1.46),
    "B": Rect(-0.975, -1.26, 0.975, -1.02),
    "E": Rect(-0.925, -0.785, 0.925, 0.77),
    "TRANS": Rect(-2.45, -2.43, 2.45, 2.88),
}
NPN13G2_EMITTER_VIAS_Y = (-0.72, -0.31, 0.10, 0.51)
NPN13G2_EMITTER_VIAS_X = (-0.30, 0.11)
NPN13G2_RING_ACTIV_UM = 0.5


def _ring(cell: gdstk.Cell, layer_name: str, outer: Rect, hole: Rect) -> None:
    lay, dt = layer(layer_name)
    for poly in gdstk.boolean(gdstk.rectangle((outer.x0, outer.y0), (outer.x1, outer.y1)),
                              gdstk.rectangle((hole.x0, hole.y0), (hole.x1, hole.y1)), "not", layer=lay, datatype=dt):
        cell.add(poly)


def npn13G2(*, nx: int = 1) -> gdstk.Cell:
    """SiGe HBT with nx emitters of 0.07 x 0.9 um (long side along y, unrotated), in its own
    substrate-tie ring; ports C, B (Metal1) and E (Metal2). Carries the marker texts by which the
    kit's DRC deck recognises the device (TEXT 'npn13G2' on TRANS, 'E' on the Metal2 pin)."""
    lo, hi = int(pcell("npn13G2_minNX")), int(pcell("npn13G2_maxNX"))
    if not isinstance(nx, int) or not lo <= nx <= hi:
        raise ValueError(f"npn13G2 nx = {nx!r} is outside the kit's range {lo}..{hi} (npn13G2_minNX/maxNX)")
    we, le = pcell("npn13G2_minLE"), rule("npn13G2.a")
    cell = gdstk.Cell(_name("npn13G2", "nx", nx))
    stretch = round(NPN13G2_STEP_UM * (nx - 1), 6)
    for i in range(nx):
        xc = round(i * NPN13G2_STEP_UM, 6)
        rect(cell, "EmWind", Rect(round(xc - we / 2, 6), -le / 2, round(xc + we / 2, 6), le / 2))
        for layer_name, pts in NPN13G2_SHAPES.items():
            polygon(cell, layer_name, [(round(x + xc, 6), y) for x, y in pts])
        r = NPN13G2_RECTS
        rect(cell, "Activ", r["collector_activ"].moved(xc, 0))
        rect(cell, "Cont", r["collector_cont"].moved(xc, 0))
        rect(cell, "Cont", r["base_cont"].moved(xc, 0))
        rect(cell, "Metal1", r["emitter_metal1"].moved(xc, 0))
        for vx in NPN13G2_EMITTER_VIAS_X:
            for vy in NPN13G2_EMITTER_VIAS_Y:
                rect(cell, "Via1", Rect(round(xc + vx, 6), vy, round(xc + vx + rule("V1.a"), 6), round(vy + rule("V1.a"), 6)))
    shared = {k: Rect(v.x0, v.y0, round(v.x1 + stretch, 6), v.y1) for k, v in NPN13G2_SHARED.items()}
    rect(cell, "Metal1", shared["C"], port="C")
    rect(cell, "Metal1", shared["B"], port="B")
    emitter = rect(cell, "Metal2", shared["E"], port="E")
    trans = rect(cell, "TRANS", shared["TRANS"])
    ring_hole = trans.grow(rule("npnG2.c"))
    _ring(cell, "Activ", ring_hole.grow(NPN13G2_RING_ACTIV_UM), ring_hole)
    _ring(cell, "pSD", ring_hole.grow(NPN13G2_RING_ACTIV_UM + rule("npnG2.c")), trans)
    rect(cell, "Metal2.pin", emitter)
    text(cell, "TEXT", "E", round(emitter.cx, 4), round(emitter.cy, 4))
    text(cell, "TEXT", "npn13G2", round(trans.cx, 4), 2.0)
    return cell
