"""Characterisation of every first-stage rival from its extracted netlist (Magic R+C, the project's
extractor of record), at the typical and slow corners (others on request):

* self-oscillation: output frequency with no input swing (CML/ECL; static CMOS does not oscillate);
* sensitivity curve: the smallest input amplitude that divides, over a frequency grid wide enough
  to show both edges; the 200 mV band (lowest and highest input frequency divided at 200 mV);
* highest toggle rate at the family's stated amplitude; supply current, power, output swing there;
* area from the prBoundary; a time-step check (the toggle-rate point rerun with half the step).

Results go to build/char/<rival>/<corner>.json (and the waveform at the highest toggle rate)."""
from __future__ import annotations

import json
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import catalog, divbench as B, extract, kit, layout, sim
from .kit import BUILD
from .netlist import subckt_ports
from .views import boundary

EXTRACTOR = "Magic R+C (kit magicrc, ext2spice with extresist)"
CORNERS = {"tt": sim.TYPICAL, "ss": sim.SLOW}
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
    max_step_s: float | None = None    # divbench.Dut.max_step_s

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
KIT_BASELINE = "sg13g2_dfrbp_1"
RIVALS = {
    # stated: Q-QB at least 0.6 V p-p at 2 GHz from a 600 mV input, enough to switch the next CML pair fully
    "cml_div2_tail": Rival("cml_div2_tail", "cml", "cml_div2_tail", CML_PINS, ck_dc=0.8, bias_cell="bias_vb",
                           stated_swing_v=0.6),
    "cml_div2_pseudo": Rival("cml_div2_pseudo", "cml", "cml_div2_pseudo", CML_PINS, ck_dc=0.75, stated_swing_v=0.6),
    # CMOS rivals take a single-ended clock around VDD/2; their stated amplitude is rail to rail
    "tspc_div2": Rival("tspc_div2", "cmos", "tspc_div2", CMOS_PINS, ck_dc=0.6, toggle_amp=0.6, a_max=0.6, grid_ghz=CMOS_GRID,
                       check_ghz=1.0, max_step_s=CMOS_MAX_STEP_S),
    "dfrbp_div2": Rival("dfrbp_div2", "cmos", KIT_BASELINE, CMOS_PINS, ck_dc=0.6, toggle_amp=0.6, a_max=0.6,
                        grid_ghz=CMOS_GRID, max_step_s=CMOS_MAX_STEP_S),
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


_EXTRACT_LOCK = threading.Lock()
_EXTRACTED: dict[str, tuple[str, str]] = {}


def extracted(cell: str) -> tuple[str, str]:
    """extract_cell, once per cell and process (corners characterised in parallel share it), one process at a time."""
    with _EXTRACT_LOCK:
        if cell not in _EXTRACTED:
            # other test workers extract into the same folder
            with kit.file_lock(BUILD / "char" / "extract" / f"{cell}.lock"):
                _EXTRACTED[cell] = extract_cell(cell)
        return _EXTRACTED[cell]


def extract_cell(cell: str) -> tuple[str, str]:
    """(netlist text, subcircuit name) of a cell after Magic R+C extraction: our cells built fresh from
    source; the kit's sg13g2_dfrbp_1 read as it is from the kit GDS and wrapped as a ÷2 (QN to D,
    RESET_B high) with our pin names."""
    if cell == KIT_BASELINE:
        gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
        rc = extract.magic(gds, cell, BUILD / "char" / "extract" / cell)["rc"].read_text()
        wiring = {"D": "QB", "Q_N": "QB", "RESET_B": "VDD"}
        ports = subckt_ports(rc, cell)
        wrapper = f".subckt dfrbp_div2 CLK Q QB VDD VSS\nXk {' '.join(wiring.get(p, p) for p in ports)} {cell}\n.ends\n"
        return rc + wrapper, "dfrbp_div2"
    e = catalog.entry(cell)
    gds = BUILD / "char" / "gds" / f"{cell}.gds"
    layout.write_gds(e.build(), gds)
    out = extract.magic(gds, cell, BUILD / "char" / "extract" / cell)
    return out["rc"].read_text(), cell


def area_um2(cell: str) -> float:
    """Area inside the prBoundary (our cells from source, the kit cell from its GDS)."""
    if cell == KIT_BASELINE:
        import gdstk
        lib = gdstk.read_gds(str(kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
        built = next(c for c in lib.cells if c.name == cell)
    else:
        built = catalog.entry(cell).build()
    x0, y0, x1, y1 = boundary(built)
    return round((x1 - x0) * (y1 - y0), 3)


def dut_of(r: Rival) -> B.Dut:
    net, sub = extracted(r.cell)
    bias = None
    if r.bias_cell:
        bnet, bsub = extracted(r.bias_cell)
        bias = (bnet, bsub, {"VDD": "VDD", "VSS": "VSS", "VB": "VB"})
    pins = dict(r.pins)
    ties = {}
    if "VB" in pins and not r.bias_cell:      # the pseudo-differential latch's VB is a feed-through
        ties[pins.pop("VB")] = "VSS"
    return B.Dut(r.name, net, sub, pins, vdd=r.vdd, ck_dc=r.ck_dc, differential=r.differential, bias=bias,
                 ties=ties, extractor=EXTRACTOR, max_step_s=r.max_step_s)


CURVE_RESOLUTION = 0.15         # of the sensitivity curve's amplitudes


def _band(curve: list[tuple[float, float | None]], amp: float, divides_at) -> tuple[float, float] | None:
    """Lowest and highest grid frequency that divides at `amp`. A threshold found to within the curve's
    resolution leaves `amp` undecided where the bracket holds it: those frequencies are run at `amp`."""
    def ok(f: float, a: float | None) -> bool:
        if a is None or a / (1 + CURVE_RESOLUTION) > amp + 1e-12:
            return False
        return a <= amp + 1e-12 or divides_at(f)
    passing = [f for f, a in curve if ok(f, a)]
    return (min(passing), max(passing)) if passing else None


def characterise(name: str, corner_name: str) -> dict:
    r, corner = rival(name), CORNERS.get(corner_name) or extra_corner(corner_name)
    dut = dut_of(r)
    work = BUILD / "char" / name / corner_name
    vdd = r.vdd * corner.vdd_scale
    t0 = time.perf_counter()
    grid = [f * 1e9 for f in r.grid_ghz]

    # the curve is one chain (each frequency's search starts from the last threshold); rival-corners
    # run side by side, and the self-oscillation run beside the chain
    progress = B.Progress(f"{name} {corner_name} sensitivity", len(grid))
    with ThreadPoolExecutor(max_workers=2) as pool:
        so = pool.submit(lambda: B.oscillation_hz(B.simulate(dut, corner, work, None, 0.0, cycles=96), vdd))
        curve = B.sensitivity_curve(dut, corner, work, grid, A_LO, r.a_max, CURVE_RESOLUTION, progress)
        f_so = so.result()

    band = _band(curve, 0.2, lambda f: B.divides(B.simulate(dut, corner, work, f, 0.2), f, vdd))
    if band:       # refine both edges of the 200 mV band between grid points
        below, above = [f for f in grid if f < band[0]], [f for f in grid if f > band[1]]
        band = (B.min_rate(dut, corner, work, 0.2, below[-1], band[0], 0.02) if below else band[0],
                B.max_rate(dut, corner, work, 0.2, band[1], above[0], 0.02) if above else band[1])
    passing = [f for f, a in curve if a is not None and a <= r.toggle_amp]
    toggle = 0.0
    if passing:
        toggle = B.max_rate(dut, corner, work, r.toggle_amp, max(passing), 2 * max(grid), 0.02)
    # swing, current and delay where it divides at the stated amplitude: the passing grid point nearest
    # half the highest toggle rate (or the toggle rate itself)
    f_ref = min(passing, key=lambda f: abs(math.log(f / (toggle / 2)))) if passing and toggle else (toggle or grid[0])
    w = B.simulate(dut, corner, work, f_ref, r.toggle_amp)
    swing_se, swing_diff = B.swing(w, f_ref)
    delay = B.clock_to_q_s(w, f_ref) if B.divides(w, f_ref, vdd) else None
    w_half = B.simulate(dut, corner, work, f_ref, r.toggle_amp, step_scale=0.5)
    sw_half = B.swing(w_half, f_ref)
    delay_half = B.clock_to_q_s(w_half, f_ref) if B.divides(w_half, f_ref, vdd) else None
    fast = B.simulate(dut, corner, work, toggle, r.toggle_amp) if toggle else None
    fast_half = B.simulate(dut, corner, work, toggle, r.toggle_amp, step_scale=0.5) if toggle else None
    if fast is not None:
        np.savez_compressed(work / "toggle_wave.npz", t=fast.t, q=fast.q, f=toggle)
    result = {
        "rival": name, "family": r.family, "corner": corner_name, "extractor": EXTRACTOR,
        "corner_libs": [corner.mos, corner.hbt, corner.res], "temp_c": corner.temp_c,
        "vdd_v": round(vdd, 4), "ck_dc_v": round(r.ck_dc * corner.vdd_scale, 4),
        "i_ma": round(w.i_vdd * 1e3, 4), "p_mw": round(w.i_vdd * vdd * 1e3, 4),
        "swing_se_v": round(swing_se, 4), "swing_diff_v": round(swing_diff, 4), "swing_at_ghz": round(f_ref / 1e9, 3),
        "ck_to_q_ps": None if delay is None else round(delay * 1e12, 2),
        "f_so_ghz": round(f_so / 1e9, 3), "toggle_ghz": round(toggle / 1e9, 3), "toggle_amp_v": r.toggle_amp,
        "band200_ghz": [round(band[0] / 1e9, 3), round(band[1] / 1e9, 3)] if band else None,
        "curve": [[round(f / 1e9, 3), None if a is None else round(a, 4)] for f, a in curve],
        "area_um2": area_um2(r.cell),
        "timestep_check": {"swing_se_v": [round(swing_se, 4), round(sw_half[0], 4)],
                           "i_ma": [round(w.i_vdd * 1e3, 4), round(w_half.i_vdd * 1e3, 4)],
                           "ck_to_q_ps": [None if d is None else round(d * 1e12, 2) for d in (delay, delay_half)],
                           "divides": [B.divides(w, f_ref, vdd), B.divides(w_half, f_ref, vdd)],
                           "divides_at_toggle": [bool(toggle) and B.divides(x, toggle, vdd) for x in (fast, fast_half)]},
        "seconds": round(time.perf_counter() - t0, 1),
    }
    work.mkdir(parents=True, exist_ok=True)
    (work.parent / f"{corner_name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def extra_corner(name: str) -> sim.Corner:
    """Corners beyond tt/ss for `make corners`: mos_ff, mos_sf, mos_fs, hbt_bcs, res_bcs, -40/125 C, supply +-10 %."""
    table = {
        "ff": sim.TYPICAL.with_(mos="mos_ff", hbt="hbt_bcs", res="res_bcs", name="ff"),
        "sf": sim.TYPICAL.with_(mos="mos_sf", name="sf"),
        "fs": sim.TYPICAL.with_(mos="mos_fs", name="fs"),
        "cold": sim.TYPICAL.with_(temp_c=-40.0, name="cold"),
        "hot": sim.TYPICAL.with_(temp_c=125.0, name="hot"),
        "vlow": sim.TYPICAL.with_(vdd_scale=0.9, name="vlow"),
        "vhigh": sim.TYPICAL.with_(vdd_scale=1.1, name="vhigh"),
    }
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: tt, ss, {', '.join(table)}")
    return table[name]
