"""Characterisation of every first-stage rival from its extracted netlist (Magic R+C, the project's
extractor of record), at the spec's default corners (typ, slow; others on request):

* self-oscillation: output frequency with the clock held at its common mode, over a run long enough for
  division.SO_PERIODS of the slowest oscillation it states (else a bound: none above it);
* sensitivity curve: the smallest input amplitude that divides, over a frequency grid wide enough
  to show both edges; the 200 mV band (lowest and highest input frequency divided at 200 mV);
* highest toggle rate at the family's stated amplitude, labelled by what ends it (division, or the
  swing falling below the floor, with the rate where division itself stops beside it);
* supply current, power, output swing, clock-to-Q delay and energy per output cycle at a stated point;
* area from the prBoundary; a time-step check (the stated point and the toggle rate rerun at half the step).

Results go to build/char/<rival>/<corner>.json;
knip.measurements gathers them into reports/measurements.json."""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import bench, catalog, divbench as B, kit, sim, spec
from .kit import BUILD
from .views import boundary

A_LO = 0.01


@dataclass(frozen=True)
class Rival:
    name: str                    # the ÷2 cell (or the kit baseline's wrapper name)
    family: str                  # "cml", "ecl" or "cmos"
    cell: str                    # layout cell that is extracted
    pins: dict[str, str]         # divbench role -> pin of the extracted subcircuit
    vdd: float = 1.2
    ck_dc: float = 0.95
    toggle_amp: float = 0.4      # stated amplitude for the highest toggle rate
    a_max: float = 1.2
    grid_ghz: tuple[float, ...] = (1, 2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 32)
    bias_cell: str | None = None
    check_ghz: float = 2.0       # a stated operating point for the model/swing checks of CI
    check_amp: float = 0.6
    stated_swing_v: float | None = None  # smallest Q-QB p-p swing stated there (current-mode and HBT rivals)
    max_step_s: float | None = None    # bench.Dut.max_step_s
    so_run_ns: float = 20.0      # self-oscillation run: states none above division.SO_PERIODS / (half of it)
    so_step_s: float = 1.25e-12

    @property
    def differential(self) -> bool:
        return "CKB" in self.pins


CML_PINS = {k: k for k in ("CK", "CKB", "Q", "QB", "VB", "VDD", "VSS")}
CMOS_PINS = {k: k for k in ("CLK", "Q", "QB", "VDD", "VSS")}
CMOS_GRID = (0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12)
# Rail-to-rail edges of a few tens of ps: at 25 ps steps (1 GHz, 40 per period) the sampled output of the
# extracted dfrbp_1 ÷2 missed 2.7 % of its swing; at 12.5 ps 0.7 %, and 6.25 and 3.125 ps agree within
# 0.1 %. 10 ps keeps the swing within the time-step check; the grid starts at 0.5 GHz, where both
# static flops already divide the smallest amplitudes (below 0.5 GHz each run costs more points)
CMOS_MAX_STEP_S = 10e-12
# tspc_div2 with its clock held at VDD/2 oscillates near 0.34 GHz at slow: 200 ns (a 100 ns window) sees
# anything from 0.2 GHz up
CMOS_SO_RUN_NS = 200.0
RIVALS = {
    # stated: Q-QB at least 0.6 V p-p at 2 GHz from a 600 mV input, enough to switch the next CML pair fully
    "cml_div2_tail": Rival("cml_div2_tail", "cml", "cml_div2_tail", CML_PINS, ck_dc=0.8, bias_cell="bias_vb",
                           stated_swing_v=0.6),
    "cml_div2_pseudo": Rival("cml_div2_pseudo", "cml", "cml_div2_pseudo", CML_PINS, ck_dc=0.75, stated_swing_v=0.6),
    # CMOS rivals take a single-ended clock around VDD/2; their stated amplitude is rail to rail
    "tspc_div2": Rival("tspc_div2", "cmos", "tspc_div2", CMOS_PINS, ck_dc=0.6, toggle_amp=0.6, a_max=0.6, grid_ghz=CMOS_GRID,
                       check_ghz=1.0, max_step_s=CMOS_MAX_STEP_S, so_run_ns=CMOS_SO_RUN_NS, so_step_s=CMOS_MAX_STEP_S),
    "dfrbp_div2": Rival("dfrbp_div2", "cmos", bench.KIT_FLOP, CMOS_PINS, ck_dc=0.6, toggle_amp=0.6, a_max=0.6,
                        grid_ghz=CMOS_GRID, max_step_s=CMOS_MAX_STEP_S, so_run_ns=CMOS_SO_RUN_NS, so_step_s=CMOS_MAX_STEP_S),
}


def _module_rivals() -> None:
    """Cell modules may declare their own rivals (RIVALS = {name: Rival}) beside their CELLS."""
    import importlib
    import pkgutil
    from . import cells as cells_pkg
    for info in pkgutil.iter_modules(cells_pkg.__path__):
        for name, r in getattr(importlib.import_module(f"{cells_pkg.__name__}.{info.name}"), "RIVALS", {}).items():
            if name in RIVALS and RIVALS[name] != r:
                raise ValueError(f"rival {name} is declared twice")
            RIVALS[name] = r


_module_rivals()


def rival(name: str) -> Rival:
    if name not in RIVALS:
        raise KeyError(f"unknown rival {name!r}; KNIP compares: {', '.join(RIVALS)}")
    return RIVALS[name]


def area_um2(cell: str) -> float:
    """Area inside the prBoundary (our cells from source, the kit cell from its GDS)."""
    if cell == bench.KIT_FLOP:
        import gdstk
        lib = gdstk.read_gds(str(kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
        built = next(c for c in lib.cells if c.name == cell)
    else:
        built = catalog.entry(cell).build()
    x0, y0, x1, y1 = boundary(built)
    return round((x1 - x0) * (y1 - y0), 3)


def dut_of(r: Rival) -> bench.Dut:
    """The rival's extracted netlist (the kit baseline's flop wired as a divide-by-2) on the divider benches."""
    divider = bench.kit_divider() if r.cell == bench.KIT_FLOP else bench.extracted(r.cell)
    bias = None
    if r.bias_cell:
        b = bench.extracted(r.bias_cell)
        bias = (b.netlist, b.subckt, {"VDD": "VDD", "VSS": "VSS", "VB": "VB"})
    pins = dict(r.pins)
    ties = {}
    if "VB" in pins and not r.bias_cell:      # the pseudo-differential latch's VB is a feed-through
        ties[pins.pop("VB")] = "VSS"
    return bench.Dut(r.name, divider.netlist, divider.subckt, pins, vdd=r.vdd, ck_dc=r.ck_dc,
                     differential=r.differential, bias=bias, ties=ties, extractor=divider.extractor,
                     max_step_s=r.max_step_s)


CURVE_RESOLUTION = 0.15         # of the sensitivity curve's amplitudes


def _band(curve: list[tuple[float, float | None]], amp: float, divides_at) -> tuple[float, float] | None:
    """Lowest and highest grid frequency that divides at `amp`, each decided by a run at `amp` itself
    wherever the curve's threshold (known to within its resolution) does not rule it out."""
    def ok(f: float, a: float | None) -> bool:
        if a is None or a / (1 + CURVE_RESOLUTION) > amp + 1e-12:
            return False
        return divides_at(f)
    passing = [f for f, a in curve if ok(f, a)]
    return (min(passing), max(passing)) if passing else None


def characterise(name: str, corner_name: str) -> dict:
    r, c = rival(name), sim.corner(corner_name)
    dut = dut_of(r)
    work = BUILD / "char" / name / corner_name
    vdd = r.vdd * c.vdd_scale
    t0 = time.perf_counter()
    grid = [f * 1e9 for f in r.grid_ghz]

    # the curve is one chain (each frequency's search starts from the last threshold); rival-corners
    # run side by side, and the self-oscillation run beside the chain
    progress = B.Progress(f"{name} {corner_name} sensitivity", len(grid))
    with ThreadPoolExecutor(max_workers=2) as pool:
        so = pool.submit(B.self_oscillation, dut, c, work, r.so_run_ns * 1e-9, r.so_step_s)
        curve = B.sensitivity_curve(dut, c, work, grid, A_LO, r.a_max, CURVE_RESOLUTION, progress)
        osc = so.result()

    sense = spec.checks()["sensitivity_point_mv"] / 1e3        # the band's amplitude, 200 mV
    band = _band(curve, sense, lambda f: B.run_verdict(dut, c, work, f, sense))
    if band:       # refine both edges of the band between grid points
        below, above = [f for f in grid if f < band[0]], [f for f in grid if f > band[1]]
        band = (B.rate_edge(dut, c, work, sense, band[0], below[-1]).f_hz if below else band[0],
                B.rate_edge(dut, c, work, sense, band[1], above[0]).f_hz if above else band[1])
    passing = [f for f, a in curve if a is not None and a <= r.toggle_amp]
    # the highest toggle rate, walked from the highest grid point that divides at the stated amplitude
    start = next((f for f in sorted(passing, reverse=True) if B.run_verdict(dut, c, work, f, r.toggle_amp)), None)
    toggle = division_limit = 0.0
    limit = "none"
    if start:
        edge = B.rate_edge(dut, c, work, r.toggle_amp, start, 2 * max(grid))
        toggle = division_limit = edge.f_hz
        if edge.stop is not None and edge.stop.reason == "swing":   # where division itself stops, at the
            division_limit = B.rate_edge(dut, c, work, r.toggle_amp, toggle, 2 * max(grid),   # smallest swing
                                         floor=B.DIVISION_FLOOR).f_hz
        # the swing sets the rate only where the output still divides past it (the decision tells the swing first)
        limit = "swing" if division_limit > toggle else "division"
    # swing, current and delay where it divides at the stated amplitude: the passing grid point nearest
    # half the highest toggle rate
    f_ref = min(passing, key=lambda f: abs(math.log(f / (toggle / 2)))) if toggle else grid[0]
    point, point_half = (B.simulate(dut, c, work, f_ref, r.toggle_amp, step_scale=k) for k in (1.0, 0.5))
    swing_se, swing_diff = B.swing(point, f_ref)
    sw_half = B.swing(point_half, f_ref)
    ok_ref, ok_ref_half = B.divides(point, f_ref, vdd), B.divides(point_half, f_ref, vdd)
    delay = B.clock_to_q_s(point, f_ref, vdd) if ok_ref else None
    delay_half = B.clock_to_q_s(point_half, f_ref, vdd) if ok_ref_half else None
    fast = B.simulate(dut, c, work, toggle, r.toggle_amp) if toggle else None
    fast_half = B.simulate(dut, c, work, toggle, r.toggle_amp, step_scale=0.5) if toggle else None
    p_w = point.i_vdd_avg * vdd
    result = {
        "rival": name, "family": r.family, "corner": corner_name, "extractor": dut.extractor,
        "corner_libs": f"{c.mos} / {c.hbt} / {c.res}", "temp_c": c.temp_c,
        "vdd_v": round(vdd, 4), "ck_dc_v": round(r.ck_dc * c.vdd_scale, 4),
        "point_ghz": round(f_ref / 1e9, 3), "point_amp_v": r.toggle_amp,
        "i_ma": round(point.i_vdd_avg * 1e3, 4), "p_mw": round(p_w * 1e3, 4),
        "swing_se_v": round(swing_se, 4), "swing_v": round(swing_diff, 4),
        "delay_ps": None if delay is None else round(delay * 1e12, 2),
        "energy_fj": round(B.energy_per_output_cycle_fj(point, f_ref, vdd), 2),
        "self_osc_ghz": None if osc.f_hz is None else round(osc.f_hz / 1e9, 4), "self_osc_sense": "output",
        "self_osc_bound_ghz": round(osc.bound_hz / 1e9, 4),
        "toggle_ghz": round(toggle / 1e9, 3), "toggle_amp_v": r.toggle_amp, "toggle_limit": limit,
        "toggle_division_ghz": round(division_limit / 1e9, 3),
        "ghz_per_mw": round(toggle / 1e9 / (p_w * 1e3), 3) if toggle and p_w > 0 else None,
        "band200_min_ghz": round(band[0] / 1e9, 3) if band else None,
        "band200_max_ghz": round(band[1] / 1e9, 3) if band else None,
        "band200_min_on_grid_floor": bool(band) and band[0] <= grid[0],
        "curve": [[round(f / 1e9, 3), None if a is None else round(a, 4)] for f, a in curve],
        "area_um2": area_um2(r.cell),
        "timestep_check": {"swing_se_v": [round(swing_se, 4), round(sw_half[0], 4)],
                           "i_ma": [round(point.i_vdd_avg * 1e3, 4), round(point_half.i_vdd_avg * 1e3, 4)],
                           "delay_ps": [None if d is None else round(d * 1e12, 2) for d in (delay, delay_half)],
                           "divides": [bool(ok_ref), bool(ok_ref_half)],
                           "divides_at_toggle": [bool(toggle) and bool(B.divides(x, toggle, vdd)) for x in (fast, fast_half)]},
    }
    work.mkdir(parents=True, exist_ok=True)
    (work.parent / f"{corner_name}.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{name} {corner_name}: characterised in {time.perf_counter() - t0:.0f} s", flush=True)
    return result
