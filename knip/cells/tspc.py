"""TSPC (true single-phase clock) rising-edge flip-flop and its divide-by-2, as kit-compatible row cells.

Circuit (Yuan-Svensson, three stages and two output inverters):
  stage 1  X  = !D  while CLK is low          P1 (D) - P2 (CLK) from VDD, N1 (D) to VSS
  stage 2  Y  = !X  on CLK high, precharged   P3 (CLK) from VDD, N2 (X) - N3 (CLK) to VSS
  stage 3  S3 = !Y  on CLK high, held         P4 (Y) from VDD, N4 (CLK) - N5 (Y) to VSS
  Q = !S3 (P6/N6), QB = !Q (P7/N7): both outputs static and buffered, so a load on a pin never
  touches a dynamic node. tspc_div2 feeds S3 (which equals QB) back to D inside the cell.

Floorplan, left to right, PMOS hanging from VDD over NMOS standing on VSS:
  A P1/N1 (gate D) | B P2 | spine X | C P3/N3 (gate CLK) | D N2 | spine Y | E P4/N5 (gate Y) | F N4 |
  spine S3 | G P6/N6 | spine Q | H P7/N7 | spine QB
Series partners sit side by side so their shared node is one Metal1 strap across the gap (n1, n2,
n3); each other internal net is a vertical Metal1 spine in a gap. CLK joins its three gates on one
Metal2 run and X reaches the N2 gate on another; tspc_div2 adds a Metal2 run from S3 to the D gates."""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .. import rowcell as row
from ..layout import Rect, pin, snap_up
from ..rules import rule
from ..views import PinSpec, lef, pin_shapes

# Total gate widths in um, all l = 0.13 um, one finger each; the reasons are in the datasheets.
SIZES_UM = {
    "P1": 1.0, "P2": 1.0, "N1": 0.5,
    "P3": 0.8, "N2": 0.66, "N3": 0.96,
    "P4": 1.24, "N4": 0.66, "N5": 0.52,
    "P6": 1.0, "N6": 0.5,
    "P7": 0.6, "N7": 0.3,
}
STACKED = {"P2", "N2", "N4"}   # source on an inner node of a series stack


@dataclass
class Tspc:
    cell: gdstk.Cell
    dev: dict
    nets: dict            # net name -> a Metal1 shape of it (pins are drawn on these)
    width_um: float


def _devices(cell: gdstk.Cell, order: list[list[str]]) -> tuple[dict, dict]:
    """Place the device slots left to right; None in a slot list marks a spine gap after it."""
    gap = max(rule("Act.b"), rule("Gat.b"), rule("M1.b"))
    halo = row.template().halo_um
    x = max(halo.values())
    dev, spines = {}, {}
    for slot in order:
        names = [n for n in slot if not n.startswith("spine")]
        for name in names:
            dev[name] = row.mos_from(cell, name[0].lower(), w_um=SIZES_UM[name], left_um=x, stacked=name in STACKED)
        right = max(dev[n].extent.x1 for n in names)
        spine = [n for n in slot if n.startswith("spine")]
        if spine:
            x0 = round(right + rule("M1.b"), 4)
            spines[spine[0].split("_")[1]] = x0
            right = round(x0 + row.spine_w_um() + rule("M1.b") - gap, 4)
        x = round(right + gap, 4)
    return dev, spines


def _build(name: str, divider: bool) -> Tspc:
    cell = gdstk.Cell(name)
    order = [["P1", "N1"], ["P2", "spine_X"], ["P3", "N3"], ["N2", "spine_Y"], ["P4", "N5"], ["N4", "spine_S3"],
             ["P6", "N6", "spine_Q"], ["P7", "N7", "spine_QB"]]
    dev, spine_x = _devices(cell, order)
    t = row.template()
    m1 = rule("M1.a")
    sw = row.spine_w_um()

    def spine(net: str, shapes: list[Rect]) -> Rect:
        x0 = spine_x[net]
        probe = Rect(x0, 0, round(x0 + sw, 4), t.height_um)
        ys = [snap_up((s.y0 + s.y1) / 2 - m1 / 2) for s in shapes]
        bar = row.vbar(cell, x0, min(ys), round(max(ys) + m1, 4))
        for s in shapes:   # straps from each terminal to the spine, in the middle of the terminal
            row.hjump(cell, s if s.x0 < x0 else probe, probe if s.x0 < x0 else s, s.cy)
        return bar

    nets = {}
    nets["D"] = row.gate_pair(cell, dev["P1"], dev["N1"])
    nets["CLK"] = row.gate_pair(cell, dev["P3"], dev["N3"])
    row.hjump(cell, dev["P1"].d, dev["P2"].scol)                       # n1
    row.hjump(cell, dev["N3"].d, dev["N2"].scol)                       # n2
    row.hjump(cell, dev["N5"].d, dev["N4"].scol)                       # n3
    nets["X"] = spine("X", [dev["N1"].d, dev["P2"].d])
    nets["Y"] = spine("Y", [dev["N2"].d, dev["P3"].d, dev["N5"].g, dev["P4"].g])
    nets["S3"] = spine("S3", [dev["N4"].d, dev["P4"].d, dev["N6"].g, dev["P6"].g])
    nets["Q"] = spine("Q", [dev["N6"].d, dev["P6"].d, dev["N7"].g, dev["P7"].g])
    nets["QB"] = spine("QB", [dev["N7"].d, dev["P7"].d])

    for p, n in (("P4", "N5"), ("P6", "N6"), ("P7", "N7")):   # gates joined by a spine
        row.pad_bridge(cell, dev[p], dev[n])

    # Metal2 runs one track apart: S3 (divider only) at the foot of the D gate link, CLK above it
    # (through the P2 gate), X above that.
    track = round(rule("M2.b") + 2 * rule("M2.c") + rule("V1.a"), 4)
    y_s3 = round(nets["D"].y0 + row.via_pad_half_um(), 4)
    y_clk = round(y_s3 + track, 4)
    clk = [row.via_on(cell, s, y_clk) for s in (dev["P2"].g, nets["CLK"], dev["N4"].g)]
    clk_run = row.m2(cell, clk[0], clk[-1])
    y_x = round(y_clk + track, 4)
    n2_gate = dev["N2"].g
    row.m2(cell, row.via_on(cell, nets["X"], y_x),
           row.via_on(cell, n2_gate, y_x, snap_up(n2_gate.x0 + rule("V1.a") / 2 + rule("V1.c"))))
    if divider:
        row.m2(cell, row.via_on(cell, nets["D"], y_s3), row.via_on(cell, nets["S3"], y_s3))

    right = max([d.extent.x1 for d in dev.values()] + [nets["QB"].x1])
    width = row.sites_for(right + max(t.halo_um.values()))
    row.frame(cell, width)
    pins = ["CLK", "Q", "QB"] + ([] if divider else ["D"])
    for p in pins:
        row.label_pin(cell, p, nets[p])
    # the X run passes over the CLK gate link: the router reaches CLK on its own Metal2 run
    pin(cell, "Metal2", "CLK", clk_run)
    return Tspc(cell, dev, nets, width)


def tspc_dff() -> gdstk.Cell:
    return _build("tspc_dff", divider=False).cell


def tspc_div2() -> gdstk.Cell:
    return _build("tspc_div2", divider=True).cell


CELLS = {"tspc_dff": tspc_dff, "tspc_div2": tspc_div2}


PIN_SPECS = {
    "CLK": PinSpec("INPUT", "CLOCK"), "D": PinSpec("INPUT"), "Q": PinSpec("OUTPUT"), "QB": PinSpec("OUTPUT"),
    "VDD": PinSpec("INOUT", "POWER"), "VSS": PinSpec("INOUT", "GROUND"),
}


def lef_text(name: str) -> str:
    """The cell's LEF, written from its layout (CORE class on the kit's CoreSite)."""
    cell = CELLS[name]()
    specs = {p: s for p, s in PIN_SPECS.items() if p in pin_shapes(cell)}
    return lef(cell, specs, cls="CORE", site="CoreSite")
