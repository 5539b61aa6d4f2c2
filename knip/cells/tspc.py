"""TSPC (true single-phase clock) rising-edge flip-flop and its divide-by-2, as kit-compatible row cells.

Circuit (Yuan-Svensson, three stages and three output inverters):
  stage 1  X  = !D  while CLK is low          P1 (D) - P2 (CLK) from VDD, N1 (D) to VSS
  stage 2  Y  = !X  on CLK high, precharged   P3 (CLK) from VDD, N2 (X) - N3 (CLK) to VSS
  stage 3  S3 = !Y  on CLK high, held         P4 (Y) from VDD, N4 (CLK) - N5 (Y) to VSS
  Q = !S3 (P6/N6); QI = !S3 (P8/N8, internal), QB = !QI (P7/N7). Both outputs are static and
  buffered, so a load on a pin never touches a dynamic node, and each has its own driver from S3,
  so a load on Q touches nothing but Q's inverter (QB's delay does not depend on it). tspc_div2
  feeds S3 (which equals QB) back to D inside the cell: the loop sees neither output's load.

Floorplan, left to right, PMOS hanging from VDD over NMOS standing on VSS:
  A P1/N1 (gate D) | B P2 | spine X | C P3/N3 (gate CLK) | D N2 | spine Y | E P4/N5 (gate Y) | F N4 |
  spine S3 | G P6/N6 | spine Q | H P8/N8 (gate S3) | spine QI | I P7/N7 | spine QB
Series partners sit side by side so their shared node is one Metal1 strap across the gap (n1, n2,
n3); each other internal net is a vertical Metal1 spine in a gap. CLK joins its three gates on one
Metal2 run and X reaches the N2 gate on another; S3 reaches the P8/N8 gate link on a Metal2 run
over the Q spine, which tspc_div2 extends to the left to the D gates."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from .. import measurements, rowcell as row
from ..layout import Rect, pin, snap_up
from ..rules import rule
from ..views import PinSpec, lef, pin_shapes

# Total gate widths in um, all l = 0.13 um, one finger each; the reasons are in the datasheets.
SIZES_UM = {
    "P1": 1.0, "P2": 1.0, "N1": 0.5,
    "P3": 0.8, "N2": 0.66, "N3": 0.96,
    "P4": 1.24, "N4": 0.66, "N5": 0.52,
    "P6": 1.0, "N6": 0.5,
    "P8": 0.6, "N8": 0.3,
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
             ["P6", "N6", "spine_Q"], ["P8", "N8", "spine_QI"], ["P7", "N7", "spine_QB"]]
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
    nets["Q"] = spine("Q", [dev["N6"].d, dev["P6"].d])          # Q's own inverter and nothing else
    nets["QI"] = spine("QI", [dev["N8"].d, dev["P8"].d, dev["N7"].g, dev["P7"].g])
    nets["QB"] = spine("QB", [dev["N7"].d, dev["P7"].d])
    s3_gates = row.gate_pair(cell, dev["P8"], dev["N8"])        # the Q spine lies between: S3 comes on Metal2

    for p, n in (("P4", "N5"), ("P6", "N6"), ("P7", "N7")):   # gates joined by a spine
        row.pad_bridge(cell, dev[p], dev[n])

    # Metal2 runs one track apart: S3 at the foot of the D gate link (from the S3 spine over the Q
    # spine to the P8/N8 gates; the divider's starts at the D gates), CLK above it (through the P2
    # gate), X above that.
    track = round(rule("M2.b") + 2 * rule("M2.c") + rule("V1.a"), 4)
    y_s3 = round(nets["D"].y0 + row.via_pad_half_um(), 4)
    y_clk = round(y_s3 + track, 4)
    clk = [row.via_on(cell, s, y_clk) for s in (dev["P2"].g, nets["CLK"], dev["N4"].g)]
    clk_run = row.m2(cell, clk[0], clk[-1])
    y_x = round(y_clk + track, 4)
    n2_gate = dev["N2"].g
    row.m2(cell, row.via_on(cell, nets["X"], y_x),
           row.via_on(cell, n2_gate, y_x, snap_up(n2_gate.x0 + rule("V1.a") / 2 + rule("V1.c"))))
    s3_run = [row.via_on(cell, nets["S3"], y_s3), row.via_on(cell, s3_gates, y_s3)]
    if divider:
        s3_run.insert(0, row.via_on(cell, nets["D"], y_s3))
    row.m2(cell, s3_run[0], s3_run[-1])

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


# ---------------------------------------------------------------- datasheet (written from measurements)

WHY = {
    ("P1", "P2"): "stage 1 pull-up, series: X must rise through both within the CLK-low half",
    ("N1",): "stage 1 pull-down: X also falls during CLK high, so it has the whole period",
    ("P3",): "Y precharge in the low half; wider only loads CLK",
    ("N2", "N3"): "Y evaluate, series: the first step of the toggle loop after the CLK edge; N2 is lifted off "
                  "the rail by M1.b, and its width is the most that stays NW.d below the NWell band",
    ("P4",): "S3 rise, the slowest edge of the loop: the tallest PMOS between the NWell edge (NW.c) and the "
             "ntap strip (pSD.d1); the schematic sweep gained f_max up to this width",
    ("N4", "N5"): "S3 fall, series: only discharge S3 in the high half; wider loads CLK and Y and was slower",
    ("P6", "N6"): "Q inverter: drives the Q pin and nothing else, so a load on Q slows Q alone",
    ("P8", "N8"): "QI inverter (internal, S3 to the QB inverter): it drives only the P7/N7 gates (0.9 um) and its "
                  "spine, so at their size it works at fan-out 1 and its edge depends on no pin load; smaller "
                  "would slow QB at fan-out 2, wider only adds gate to S3, the loop's slowest node in tspc_div2 "
                  "(this adds 0.9 um there, against 1.5 um for the Q inverter); P twice N as in every inverter here",
    ("P7", "N7"): "QB inverter: small, QB is not on the loop; fed from QI, so Q's load does not reach it",
}

_INTRO = {
    "tspc_dff": "A true single-phase clock (Yuan–Svensson) rising-edge D flip-flop with buffered outputs: stage 1 "
                "X = !D while CLK is low (P1–P2 series from VDD, N1), stage 2 Y = !X evaluated on CLK high and "
                "precharged on CLK low (P3, N2–N3), stage 3 S3 = !Y held through CLK low (P4, N4–N5), then "
                "Q = !S3 (P6/N6) and, through an internal inverter QI = !S3 (P8/N8), QB = !QI (P7/N7): static "
                "inverters, so no pin ever loads a dynamic node, and each output has its own driver from S3, so "
                "a load on one output does not slow the other. Pins: `D`, `CLK` "
                "(Metal1 gate links; CLK also on its own Metal2 run), `Q`, `QB` (Metal1 spines), `VDD`/`VSS`.",
    "tspc_div2": "The same TSPC flip-flop with its stage-3 output S3 (= QB) fed back to D inside the cell: Q "
                 "toggles on every rising CLK edge. Q and QB each have their own inverter from S3 (QB through "
                 "the internal QI), so the loop sees neither output's load and neither output the other's. "
                 "Built as the rival of a CML divider for the first stage of a radar PLL. Pins: `CLK` (Metal1 "
                 "gate link, and its own Metal2 run), `Q`, `QB` (Metal1 spines), `VDD`/`VSS`.",
}


def _liberty_rows(name: str) -> list[str]:
    """The middle table point (CLK slew, load), the fastest-slew constraints and the scalars of every
    Liberty file of the cell."""
    from .. import libbench, liberty as lib_, libparse
    libs = {pvt.corner.name: libparse.parse(lib_.lib_path(name, suffix).read_text())
            for suffix, pvt in lib_.corners().items()}
    cell = {c: lib.one("cell", name) for c, lib in libs.items()}
    mid = len(lib_.SLEWS_NS) // 2, len(lib_.LOADS_PF) // 2
    rows = ["| | " + " | ".join(libs) + " |", "|---|" + "---|" * len(libs)]

    def table(c: str, pin: str, kind: str, **select) -> np.ndarray:
        return np.atleast_2d(libparse.pin_table(libs[c], name, pin, kind, **select).values)

    def row(label: str, fn) -> None:
        rows.append(f"| {label} | " + " | ".join(fn(c) for c in libs) + " |")

    pair = lambda c, pin, a, b, **sel: (f"{table(c, pin, a, **sel)[mid]:.3f} / {table(c, pin, b, **sel)[mid]:.3f}")
    for pin in ("Q", "QB"):
        row(f"CLK→{pin} rise / fall (ns)", lambda c, p=pin: pair(c, p, "cell_rise", "cell_fall", timing_type="rising_edge"))
        row(f"{pin} transition rise / fall (ns)",
            lambda c, p=pin: pair(c, p, "rise_transition", "fall_transition", timing_type="rising_edge"))
    row("internal energy of an edge that switches Q (Q's and QB's tables), Q rising / falling (fJ)",
        lambda c: " / ".join(f"{(table(c, 'Q', a)[mid] + table(c, 'QB', b)[mid]) * 1e3:.1f}"
                             for a, b in (("rise_power", "fall_power"), ("fall_power", "rise_power"))))
    if name == "tspc_dff":
        cycle = lambda c, when: sum(table(c, "CLK", f"{e}_power", when=when)[0][1] for e in ("rise", "fall"))
        row(f"a clock cycle that keeps Q = 1 / Q = 0, CLK slew {lib_.SLEWS_NS[1]:g} ns (fJ)",
            lambda c: f"{cycle(c, 'D&Q') * 1e3:.2f} / {cycle(c, '!D&!Q') * 1e3:.2f}")
    if name == "tspc_dff":
        for kind in ("setup", "hold"):
            row(f"{kind}, D rise / fall, fastest slews / worst of the table (ns)",
                lambda c, k=kind: " / ".join(f"{table(c, 'D', t, timing_type=f'{k}_rising')[0][0]:.3f}"
                                             for t in ("rise_constraint", "fall_constraint"))
                + " / " + f"{max(table(c, 'D', t, timing_type=f'{k}_rising').max() for t in ('rise_constraint', 'fall_constraint')):.3f}")
    row(f"min pulse width high / low at CLK slew {lib_.SLEWS_NS[0]:g} ns, worst state (ns)",
        lambda c: " / ".join(f"{table(c, 'CLK', t, timing_type='min_pulse_width')[0][0]:.3f}"
                             for t in ("rise_constraint", "fall_constraint")))
    period = lambda c: float(cell[c].one("pin", "CLK").attr("min_period"))
    row("min_period (ns)", lambda c: f"{period(c):.3f} ({1 / period(c):.2f} GHz)")
    for pin in (["CLK", "D"] if name == "tspc_dff" else ["CLK"]):
        row(f"{pin} capacitance (fF) / max_transition (ns)",
            lambda c, p=pin: f"{float(cell[c].one('pin', p).attr('capacitance')) * 1e3:.1f} / "
                             f"{float(cell[c].one('pin', p).attr('max_transition')):g}")
    leak = lambda c: [float(g.attr("value")) for g in cell[c].find("leakage_power")]
    row(f"leakage {libbench.LEAK_READ_NS / 1e3:g} µs after the last edge, mean (min–max of "
        f"{len(cell[next(iter(libs))].find('leakage_power'))} states) (pW)",
        lambda c: f"{float(cell[c].attr('cell_leakage_power')):.0f} ({min(leak(c)):.0f}–{max(leak(c)):.0f})")
    return rows


ROW_DIVIDERS = ("tspc_div2", "dfrbp_div2")       # the row bench's two dividers, by their measurement names


def _row_label(name: str) -> str:
    from .. import spec
    return "**tspc_div2**" if name == "tspc_div2" else f"kit `{spec.baseline()['kit_cell']}`, QN → D"


def _fmin_text(m: dict) -> str:
    """The lowest toggle rate (kHz): none for a static flop; "<=" where it still divides at the search's floor."""
    if m["row_fmin_khz"] is None:
        return "none (static)"
    return f"{'<= ' if m['row_fmin_on_floor'] else ''}{m['row_fmin_khz']:g}"


def _row_measured(path: Path) -> dict[str, dict[str, dict]]:
    """{corner: {divider: figures}} at the default corners where the row bench measured both dividers."""
    from .. import report
    found = report.load(path)
    return {c: {n: found[(n, c)] for n in ROW_DIVIDERS} for c in report.DEFAULT_CORNERS
            if all(found.get((n, c), {}).get("row_toggle_ghz") is not None for n in ROW_DIVIDERS)}


def _rowbench_rows(path: Path) -> list[str]:
    from .. import spec
    found = _row_measured(path)
    if not found:
        return ["(not measured yet: run `make characterise`)"]
    rows = ["| divider | corner | f_max (GHz) | lowest toggle rate (kHz) | energy per output cycle (fJ, at) |",
            "|---|---|---|---|---|"]
    for name in ROW_DIVIDERS:
        for c, ms in found.items():
            m = ms[name]
            rows.append(f"| {_row_label(name)} | {c} ({spec.corner_table(c)['liberty']}) | {m['row_toggle_ghz']:.2f} "
                        f"| {_fmin_text(m)} | {m['row_energy_fj']:.1f} at {m['row_energy_at_ghz']:g} GHz |")

    def ratio(c: str, ms: dict) -> str:
        t, k = ms["tspc_div2"], ms["dfrbp_div2"]
        shared = t.get("toggle_ratio_to_baseline")
        return (f"{c}: {t['row_toggle_ratio_to_baseline']:.2f} × the f_max"
                + (f" ({shared:.2f} × the highest toggle rate on the shared sine bench)" if shared is not None else "")
                + f", {t['row_energy_fj'] / k['row_energy_fj']:.2f} × the energy")
    return rows + ["", "tspc_div2 against the kit flop: " + "; ".join(ratio(c, ms) for c, ms in found.items()) + "."]


def _fmin_caveat(path: Path) -> str:
    """The lowest clock rate of the dynamic flop, at each corner with its temperature."""
    from .. import spec
    found = _row_measured(path)
    rates = ", ".join(f"{_fmin_text(ms['tspc_div2'])} kHz at {c} ({spec.corner_table(c)['temp_c']:g} C)"
                      for c, ms in found.items())
    return ("* Dynamic logic: S3 floats while CLK is low and X/Y while CLK is high, so there is a **lowest** "
            "clock frequency, set by leakage" + (f": {rates} on the row bench (\"<=\": it still divides at the "
            "search's floor)" if rates else "") + "; it lies far below any PLL reference rate, but a gated or "
            "stopped clock loses the state.")


def _self_osc_caveat(name: str, path: Path) -> str:
    """What tspc_div2 does with its clock held mid-rail, as the shared bench measured it."""
    from .. import report
    found = report.load(path)
    at = {c: found[("tspc_div2", c)] for c in report.DEFAULT_CORNERS if ("tspc_div2", c) in found}
    who = "It" if name == "tspc_div2" else "Wired as a divider (`tspc_div2`, D fed from S3), it"
    freq = lambda r: (f"none above {report.ghz(r['self_osc_bound_ghz'])} GHz" if r["self_osc_ghz"] is None
                      else f"{report.ghz(r['self_osc_ghz'])} GHz")
    measured = ", ".join(f"{freq(r)} at {c} (CLK at {r['ck_dc_v']:.2f} V)" for c, r in at.items())
    return (f"* {who} runs free with no clock swing: with CLK held at VDD/2 every stage conducts like an "
            "inverter, and the loop D → X → Y → S3 → D holds three inversions, a ring oscillator. Its output "
            "frequency, measured on the shared bench: " + (measured or "not characterised yet") + ". A clock that idles "
            "at mid-rail (an AC-coupled VCO that stops, say) leaves a free-running output, not a silent one.")


def _leak_caveat(name: str, path: Path) -> str:
    """When the Liberty's leakage is read, and how long each corner's states hold after it (knip.leakdrift)."""
    from .. import libbench, report, spec
    found = measurements.by_cell_corner(measurements.load(path))

    def hold(c: str) -> str:
        m = found[(name, c)]
        if m["leak_hold_us"] is None:
            return f"every state holds to {m['leak_watch_us']:g} µs at {c}"
        return f"{m['leak_hold_us']:g} µs at {c} ({spec.corner_table(c)['temp_c']:g} C; shortest: `{m['leak_hold_state']}`)"
    held = [hold(c) for c in report.DEFAULT_CORNERS if found.get((name, c), {}).get("leak_watch_us") is not None]
    return (f"* Leakage depends on the time since the last edge: the switched nodes settle, then the floating ones "
            f"drift. The Liberty's is read {libbench.LEAK_READ_NS / 1e3:g} µs after the last edge, per state, with the "
            "kit's PSP models and no resistor to ground in the decks (ngspice's `rshunt` adds current of its own); "
            "their mean is cell_leakage_power, as the kit's. After the read, a state holds while its supply power "
            f"stays below {libbench.DRIFT_LIMIT:g}× its reading and Q keeps its value: "
            + (f"{'; '.join(held)} (`make characterise`, measurements `leak_hold_us`)" if held
               else "not measured yet (`make characterise`)")
            + ". Beyond that, hot, a floating node nears "
            "mid-rail: the current runs away to microwatts or Q is lost, as with a stopped clock.")


def datasheet_text(name: str, path: Path = measurements.PATH) -> str:
    """The datasheet; the bench figures from the measurements file at `path`, the Liberty ones from the
    committed Liberty files."""
    from .. import bench, catalog, charz, divbench, libbench, liberty, report
    from ..netlist import logical_lines
    t = row.template()
    area, kit_area = liberty.area_um2(name), charz.area_um2(bench.KIT_FLOP)
    width = round(area / t.height_um, 2)
    lib_files = " / ".join(f"`{name}{suffix}.lib`" for suffix in liberty.corners())
    lib_corners = ", ".join(f"`{name}{suffix}.lib` {p.corner.name}: {p.corner.mos} {p.vdd_v:.2f} V {p.corner.temp_c:g} °C"
                            for suffix, p in liberty.corners().items())
    devices = sum(1 for line in logical_lines(catalog.entry(name).schematic.read_text()) if line.split()[0][0].upper() == "M")
    lines = [
        f"# {name} — TSPC {'divide-by-2' if name == 'tspc_div2' else 'D flip-flop'} row cell", "",
        _INTRO[name], "",
        f"Views beside this file: `{name}.spice` (hand-written schematic), `{name}.lef`, {lib_files} "
        f"(Liberty from our ngspice runs), `{name}.v` (Verilog with specify from the typical "
        "Liberty). Generator: `knip/cells/tspc.py`. Every number below is written from the measurements "
        "(`python -m knip report`).", "",
        "| item | value |", "|---|---|",
        f"| size | {width:.2f} × {t.height_um:.2f} µm ({round(width / t.site_w_um)} CoreSites), **{area:.2f} µm²** "
        f"(kit `{bench.KIT_FLOP}`: {kit_area:.2f} µm²) |",
        f"| rails | Metal1 VSS y = {t.vss_rail.y0:.2f}..{t.vss_rail.y1:.2f} µm, VDD y = {t.vdd_rail.y0:.2f}..{t.vdd_rail.y1:.2f} µm, as the kit's rows |",
        f"| devices | {devices} lv MOS, l = 0.13 µm (hand-written schematic `{name}.spice`) |",
        "| taps | **carries its own taps**: contacted ptap/ntap strips under both rails over the full width, like the "
        "kit cells; a lone cell passes the kit DRC including LU.b |",
        "| sign-off | kit DRC (full deck) 0 errors; kit LVS match; between kit cells in flipped/mirrored rows 0 errors "
        "(`tests/test_tspc*.py`); placed and routed in the ORFS block (`tests/test_block.py`) |",
        "| extractor of record | Magic R+C (`knip.extract.magic`) |", "",
        f"## Liberty ({lib_corners})", "",
        f"From `make liberty` (ngspice on the Magic R+C netlist; every entry and what it means in the README), "
        f"each entry checked in CI against a simulation of its own (`knip.libcheck`). Delays, transitions and "
        f"energies at the middle table point (CLK slew {liberty.SLEWS_NS[len(liberty.SLEWS_NS) // 2]:g} ns, load "
        f"{liberty.LOADS_PF[len(liberty.LOADS_PF) // 2] * 1e3:g} fF), kit thresholds (50 % delay, 20/80 % transition), "
        "energies (E_VDD + E_VSS) / 2 of the cell itself: the outputs' tables leave out their loads' ½·C·VDD², "
        "which OpenSTA adds as switching power (README: what OpenSTA's report_power gives). Every constraint "
        "is the worst over the states the cell can be in.", "",
        *_liberty_rows(name), "",
        "## Against the kit flop (square clock, knip.rowbench)", "",
        "Both dividers after Magic R+C extraction on the same bench: a square clock with edges of min(5 % T, "
        "20 ps), 2 fF on Q; tspc_dff measures as tspc_div2 (the same flop).", "",
        *_rowbench_rows(path), "",
    ]
    if name == "tspc_dff":
        lines += [f"Plots of the divider built from this flop (`tspc_div2`, shared bench): {report.plot_links('tspc_div2')}.", ""]
    if name == "tspc_div2":
        lines += ["## Shared first-stage bench (sine clock, knip.charz)", "",
                  f"The bench every first-stage rival takes: a sine clock around VDD/2, {divbench.LOAD_F * 1e15:g} fF on "
                  f"each output; the stated amplitude of CMOS rivals is rail to rail "
                  f"({charz.rival(name).toggle_amp * 1e3:.0f} mV peak). A sine's slope is what a VCO gives, and a "
                  "dynamic flop is slower on it than on the square clock above: its precharge and evaluate devices "
                  "conduct together while the clock crosses mid-rail.", "",
                  *report.measured_rows(name, path=path), ""]
    lines += ["## Sizing (all l = 0.13 µm, one finger each)", "", "| device | w (µm) | why |", "|---|---|---|"]
    for devs, why in WHY.items():
        lines.append(f"| {', '.join(devs)} | {', '.join(f'{SIZES_UM[d]:g}' for d in devs)} | {why} |")
    lines += ["", "## Caveats", "",
              _fmin_caveat(path),
              _self_osc_caveat(name, path),
              _leak_caveat(name, path),
              f"* Its constraints hold for clock phases up to {libbench.CLK_PHASE_NS / 1e3:g} µs (clocks of "
              f"{1e6 / (2 * libbench.CLK_PHASE_NS):g} kHz and faster at 50 % duty), each the worse of a phase of the "
              "cell's settling time and one of that length after the edge: near a pulse width's or a hold's "
              "boundary the edge leaves a node part-way, and it drifts while the next phase lasts. " + ("Setup and hold also hold with D settling in the high phase after the edge "
                                 "before, as a flop of the same clock drives it, which makes hold with D falling "
                                 "longer than D settling in the low phase (README)." if name == "tspc_dff" else
                                 "The high pulse is widest before a long low phase, the low pulse before a short "
                                 "high one (README)."),
              "* It powers up in either state (no reset); the Verilog model starts at Q = 0.",
              f"* CLK edges slower than {liberty.SLEWS_NS[-1]:g} ns (20–80 %) are outside its tables (max_transition); "
              "with much slower ones the precharge and evaluate devices conduct together and it stops dividing.",
              f"* Setup/hold follow a {libbench.PUSHOUT * 100:.0f} % CLK→Q push-out (the criterion the kit's own tables follow, "
              "measured on its flop: README), not a pass/fail bisection, which is optimistic; and never lie within "
              f"{libbench.CLIFF_MARGIN_NS * 1e3:g} ps of a D timing at which the capture fails outright." if name == "tspc_dff" else "* Its shared-bench toggle rate (sine clock) is below the square-"
              "clock f_max: drive it from a buffer with sharp edges where the last GHz matters."]
    return "\n".join(lines) + "\n"

