"""Test support for the channel router: dummy slices whose pins each drive the gate of one device in a
series chain (so a pin connected to the wrong net changes the LVS topology), seeded random cases,
and one combined layout + intended netlist for all cases (one DRC run, one LVS run)."""
import json
from pathlib import Path

import gdstk

from knip import router, views
from knip.layout import Placement, Rect, pin, place, rect
from knip.rules import rule
from knip.template import TEMPLATE as T, slice_frame, signal_pin

CASES = sorted((Path(__file__).parent / "cases" / "router").glob("case_*.json"))
# rows on the Metal2 track grid (96 x 0.42 um): the router refuses pins off the template's pin track
CASE_PITCH_UM = 40.32
ACTIVE_Y = (1.6, 2.1)
GATE_L = 0.13


def dummy_slice(name: str, width_quanta: int, pins: list[dict]) -> gdstk.Cell:
    cell = slice_frame(name, width_quanta * T.width_quantum_um)
    if not pins:
        return cell
    pins = sorted(pins, key=lambda p: p["column"])
    xs = [T.column_x(p["column"]) for p in pins]
    reach = round(GATE_L / 2 + rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c"), 6)
    y0, y1 = ACTIVE_Y
    rect(cell, "Activ", Rect(round(xs[0] - reach, 6), y0, round(xs[-1] + reach, 6), y1))
    for x_end, sign in ((xs[0], -1), (xs[-1], 1)):    # chain ends contacted to VSS
        cx0 = round(x_end + sign * (GATE_L / 2 + rule("Cnt.f")) - (rule("Cnt.a") if sign < 0 else 0), 6)
        cont = Rect(cx0, round((y0 + y1) / 2 - rule("Cnt.a") / 2, 6), round(cx0 + rule("Cnt.a"), 6), round((y0 + y1) / 2 + rule("Cnt.a") / 2, 6))
        rect(cell, "Cont", cont)
        rect(cell, "Metal1", Rect(cont.x0, 0, cont.x1, round(cont.y1 + rule("M1.c1"), 6)))
    pad_y0 = round(T.pin_y_um - T.pin_pad[1] / 2 - 0.28, 6)
    for p, x in zip(pins, xs):
        rect(cell, "GatPoly", Rect(round(x - GATE_L / 2, 6), round(y0 - rule("Gat.c"), 6), round(x + GATE_L / 2, 6), pad_y0))
        ph = rule("Cnt.a") + 2 * rule("Cnt.d")
        rect(cell, "GatPoly", Rect(round(x - ph / 2, 6), pad_y0, round(x + ph / 2, 6), round(pad_y0 + ph, 6)))
        cont = Rect(round(x - rule("Cnt.a") / 2, 6), round(pad_y0 + rule("Cnt.d"), 6), round(x + rule("Cnt.a") / 2, 6), round(pad_y0 + rule("Cnt.d") + rule("Cnt.a"), 6))
        rect(cell, "Cont", cont)
        v = rule("V1.a") / 2
        via = Rect(round(x - v, 6), round(T.pin_y_um - v, 6), round(x + v, 6), round(T.pin_y_um + v, 6))
        rect(cell, "Via1", via)
        rect(cell, "Metal1", Rect(round(x - v - rule("V1.c"), 6), round(cont.y0 - rule("M1.c1"), 6), round(x + v + rule("V1.c"), 6), round(via.y1 + rule("V1.c1"), 6)))
        signal_pin(cell, p["name"], p["column"])
    return cell


def slice_lef(cell: gdstk.Cell, pins: list[dict]) -> str:
    specs = {"VDD": views.PinSpec("INOUT", "POWER"), "VSS": views.PinSpec("INOUT", "GROUND"), "VB": views.PinSpec("INPUT", "ANALOG")}
    specs.update({p["name"]: views.PinSpec("INPUT") for p in pins})
    return views.lef(cell, specs)


def swap_pins(lef_text: str, a: str, b: str) -> str:
    return lef_text.replace(f"PIN {a}\n", "PIN @@\n").replace(f"END {a}\n", "END @@\n") \
        .replace(f"PIN {b}\n", f"PIN {a}\n").replace(f"END {b}\n", f"END {a}\n") \
        .replace("PIN @@\n", f"PIN {b}\n").replace("END @@\n", f"END {b}\n")


def build_case(case: dict, prefix: str, top: gdstk.Cell, y_um: float, swap: tuple | None = None):
    """Place and route one case into `top` at height y_um; returns (schematic lines, routing, problems)."""
    net_of = {m: n["name"] for n in case["nets"] for m in n["pins"]}
    x, terms, pads, lines = 0.0, [], {}, []
    for s in case["slices"]:
        cell = dummy_slice(f"{prefix}_{s['name']}", s["width_quanta"], s["pins"])
        lef = slice_lef(cell, s["pins"])
        if swap and swap[0] == s["name"]:
            lef = swap_pins(lef, swap[1], swap[2])
        at = Placement(x, y_um)
        place(top, cell, at)
        nets = {p["name"]: f"{prefix}_{net_of[s['name'] + '.' + p['name']]}" for p in s["pins"]}
        t, pd = router.lef_terminals(lef, instance=f"{prefix}.{s['name']}", at=at, nets=nets)
        terms += t
        pads.update(pd)
        # the intended chain, in column order, from the case (not from the layout)
        chain = sorted(s["pins"], key=lambda p: p["column"])
        nodes = ["VSS"] + [f"{prefix}_{s['name']}_i{k}" for k in range(len(chain) - 1)] + ["VSS"]
        for k, p in enumerate(chain):
            lines.append(f"M{prefix}_{s['name']}_{p['name']} {nodes[k]} {nets[p['name']]} {nodes[k + 1]} VSS "
                         f"sg13_lv_nmos w={ACTIVE_Y[1] - ACTIVE_Y[0]:.2f}u l={GATE_L}u")
        x = round(x + s["width_quanta"] * T.width_quantum_um, 6)
    for n in case["nets"]:
        if n["exit"]:
            terms.append(router.Terminal(f"{prefix}_{n['name']}", 0.0, exit=n["exit"]))
    pairs = [(f"{prefix}_{p}", f"{prefix}_{n}") for p, n in case["pairs"]]
    routing = router.route(terms, pairs=pairs, x_min=0.0, x_max=x, channel_track0=round(y_um / T.track_pitch_um) + T.height_tracks + 1)
    routing.draw(top)
    labelled = set()
    for layer_name, r, net in routing.shapes:
        if layer_name == "Metal2" and net not in labelled and net not in routing.exits:
            pin(top, "Metal2", net, r)
            labelled.add(net)
    routing.label_exits(top)
    return lines, routing, router.connectivity_problems(routing, pads)


def build_all(swap_case: int | None = None, swap: tuple | None = None):
    top = gdstk.Cell("router_cases")
    lines, reports, ports = [], {}, []
    for i, path in enumerate(CASES):
        case = json.loads(path.read_text())
        prefix = f"c{i:02d}"
        case_lines, routing, problems = build_case(case, prefix, top, i * CASE_PITCH_UM, swap if i == swap_case else None)
        lines += case_lines
        reports[prefix] = (routing, problems)
        ports += [f"{prefix}_{n['name']}" for n in case["nets"]]
    # every case's VSS is one net: the taps join them through the substrate
    pin(top, "Metal1", "VSS", Rect(0, -T.rail_width_um / 2, 1.0, T.rail_width_um / 2))
    netlist = ".SUBCKT router_cases VSS " + " ".join(ports) + "\n" + "\n".join(lines) + "\n.ENDS\n"
    return top, netlist, reports
