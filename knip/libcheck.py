"""Every entry of the row cells' Liberty files held to simulations of their own (CI).

The decks here are written apart from knip.libbench's: their own stimulus, ngspice's .meas for every
value, their own searches. They share only the runner (knip.sim), the Magic R+C netlist, the one
division decision (knip.division) and the definitions a Liberty entry states (the push-out of setup and
hold, the clock phase a capture must survive, the time leakage is read, the slew of the pin capacitance).
Points lie between table points.

| entry | independent check | within |
|---|---|---|
| cell_rise/fall, rise/fall_transition of Q and QB | .meas at slews of the table between its loads, and one point between both | arc_tolerance |
| internal_power of Q and QB | the edge's (E_VDD + E_VSS) / 2 at those points, less half the edge at the smallest loads and the load's own C VDD^2 / 2 (OpenSTA adds that as switching power) | arc_tolerance |
| timing_type, timing_sense, function, next_state | outputs move only over rising CLK edges, both ways; Q takes D (a divider: !Q); QB is !Q | exact |
| CLK internal_power by `when` | edges in each state, each after a full clock cycle in it, at a CLK slew between the table's | arc_tolerance |
| D internal_power by `when` | uncaptured D edges at a D slew between the table's | arc_tolerance |
| setup_rising, hold_rising | a search of the D timing to the stated push-out, Q read after the stated clock phase and the falling edge that ends it, at a point between grid points | arc_tolerance x CLK->Q there |
| setup_rising, hold_rising | a search of the capture's pass/fail boundary there | never below it (SEARCH_PS) |
| min_pulse_width | a search of the narrowest pulse that works in every state (tspc_dff: captures 1 and 0, holds D = Q; a divider: toggles from Q = 0 and from Q = 1; each before the stated clock phase and a short one), at slews between the table's; the widest | arc_tolerance |
| min_period | a search of the period at which the divider (tspc_dff: QB to D) still divides | arc_tolerance |
| max_transition, max_capacitance | the cell toggles there, and the tables reach it | arc_tolerance, never beyond the tables |
| leakage_power by `when`, cell_leakage_power | the supply current in each state at the stated read time; their mean | arc_tolerance |
| capacitance | the charge a ramp of the stated slew draws from the pin | arc_tolerance |

Energies smaller than ENERGY_FLOOR_PJ are held to arc_tolerance of that floor.

The searches (setup, hold, pulse width, period, slew reach) start at the file's value and step away from
it, one grid step and then doubling, until two probes bracket the boundary, then halve the bracket. Their
probes lie on fixed grids of the stated resolution, so the boundary found is the same from any start: a
file far off costs more runs, never another result. The capture's pass/fail boundary is searched from the
push-out found (it lies at or below it); a pulse width works at a width where it works in every state."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, division, libbench, libparse, liberty, sim, spec
from .kit import BUILD

WORK = BUILD / "libcheck"
SETTLE_NS = 2.0            # between the events of a check deck ...
SETTLE_NS_PER_PF = 80.0    # ... and more with a loaded output (an unsettled edge would be cut short)
ENERGY_FLOOR_PJ = 1e-3     # 1 fJ: smaller energies are compared to within arc_tolerance of it
ARC_STEP_PS = 1.0          # arcs, edge energies, pulse widths, pin charge: a fixed 1 ps step, where the benches run
                           # under ngspice's truncation-error control, so a table that moved with the step would show
SEARCH_PS = 0.25           # the searches' resolution
# The leakage runs last a microsecond while the floating nodes drift: a step capped at a 2000th of the run
# (and ngspice's default tolerance) read tspc_div2 at typ 10 % low (347.8 pW against 383 pW at a 2 ps cap);
# under reltol 1e-4 with the step free up to a 4000th of the run it reads 380.6 pW
LEAK_RELTOL = 1e-4
LEAK_STEPS = 4000
# A run with a clock phase of libbench.CLK_PHASE_NS (the definition of setup, hold and the pulse widths: a node
# an edge left part-way drifts while the phase lasts, and Q goes with it) cannot take a fixed step: ngspice's
# own, under reltol 1e-5 (1e-4 moved CLK -> Q near the setup boundary by up to 9 ps), free up to a 200th of
# the phase. Such a run costs less than the 14 ns of a 2 ps fixed step.
PHASE_RELTOL = 1e-5
PHASE_STEP_PS = libbench.CLK_PHASE_NS * 1e3 / 200
PERIOD_SEARCH = 0.002      # min_period search, as a fraction of the period
PERIOD_RANGE_NS = (0.01, 1e9 / libbench.SLEW_REACH_HZ)  # min_period search: from 100 GHz, which no cell of the
                           # kit divides, to the clock of the slew reach, which every cell must divide


def tolerance() -> float:
    return float(spec.load()["liberty"]["arc_tolerance"])


@dataclass(frozen=True)
class Finding:
    key: str            # <cell>.<corner>.<pin>.<entry>[.<where>]
    ok: bool
    what: str


def _close(table: float, measured: float, tol: float, floor: float = 0.0) -> bool:
    return abs(table - measured) <= tol * max(abs(measured), floor)


# ---------------------------------------------------------------- decks of their own

def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.5f}n {v:.5f}" for t, v in points) + ")"


def _edges(v0: float, edges: list[tuple[float, float, float]], vdd: float) -> str:
    """A source from level v0 (0/1) through (t50_ns, new level, 20-80 % slew) edges; an edge that starts
    before the one before it has ended cuts it short where the two ramps meet."""
    if not edges:
        return f"DC {v0 * vdd:.5f}"
    pts, level = [(0.0, v0)], v0
    for t50, new, slew in edges:
        full = slew / 0.6
        start = (t50 - full / 2, level)
        if len(pts) > 1 and start[0] < pts[-1][0]:
            (t0, y0), (t1, y1) = pts[-2], pts[-1]
            slope_before, slope = (y1 - y0) / (t1 - t0), (new - level) / full
            t_meet = (level - y0 + slope_before * t0 - slope * start[0]) / (slope_before - slope)
            pts[-1] = (t_meet, y0 + slope_before * (t_meet - t0))
        else:
            pts.append(start)
        pts.append((t50 + full / 2, new))
        level = new
    return _pwl([(t, v * vdd) for t, v in pts])


def _measure(dut: bench.Dut, pvt: libbench.Pvt, tag: str, sources: dict[str, str], loads: dict[str, float],
             stop_ns: float, meas: list[str], work: Path, step_ps: float,
             drift_reltol: float | None = None) -> dict[str, float]:
    """One transient with `.meas` lines; {name: value} of every measurement. With drift_reltol the step is
    ngspice's own under that tolerance, at most step_ps (the leakage runs: see LEAK_RELTOL)."""
    vdd = pvt.vdd_v
    net = {p: f"n_{p.lower()}" for p in dut.ports}
    net.update(VDD="n_vdd", VSS="n_vss")
    body = [f"Vsup n_vdd 0 {vdd}", "Vgnd n_vss 0 0"]
    body += [f"Vin_{p.lower()} {net[p]} 0 {text}" for p, text in sources.items()]
    body += [f"Cl_{p.lower()} {net[p]} 0 {c}p" for p, c in loads.items()]
    body.append(f"Xcell {' '.join(net[p] for p in dut.ports)} {dut.subckt}")
    names = [m.split()[0] for m in meas]

    def run(stop: float, folder: str) -> str:
        tran = f"tran 1p {stop:.4f}n 0 {step_ps:g}p" if drift_reltol else f"tran {step_ps:g}p {stop:.4f}n"
        control = "\n".join([tran] + [f"meas tran {m}" for m in meas])
        deck = sim.deck(f"libcheck {dut.name} {tag}", pvt.corner, "\n".join(body), includes=[dut.netlist],
                        control=control, options=(f"reltol={drift_reltol:g}",) if drift_reltol else ())
        return sim.run(deck, Path(work) / folder, tag)

    try:
        log = run(stop_ns, tag)
    except sim.SimError:
        if not _failed_on_its_last_step((Path(work) / tag / f"{tag}.log").read_text(errors="replace"), stop_ns):
            raise
        # ngspice 45 can stop on 'timestep too small' at the stop time itself, on a last step of 1e-24 s: a
        # pulse-width deck of tspc_dff at slow did, with or without rshunt, at every stop 0.6 of a step past a
        # whole step and at none of 0.1-0.5, 0.7-0.9 or a whole step. Every measurement is read before the
        # stop, so the run half a step longer gives them all
        log = run(stop_ns + step_ps / 2e3, f"{tag}_longer")
    return sim.measurements(log, names)


LAST_STEP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def _failed_on_its_last_step(log: str, stop_ns: float) -> bool:
    """Did ngspice stop on 'timestep too small' at the stop time (to the 6 digits it prints)?"""
    m = LAST_STEP.search(log)
    return bool(m) and math.isclose(float(m.group(1)) * 1e9, stop_ns, rel_tol=1e-5)


def _first_passing(passes, lowest: int, highest: int, near: int | None) -> int | None:
    """The smallest grid index in [lowest, highest] at which passes(index) holds, for a passes() that fails
    below some index and holds from it on; `lowest` when it holds there already, None when it holds
    nowhere. The first probe is at `near` (the file's value), the next one index away from it, and the
    steps double until two probes bracket the boundary, which is then halved to two neighbouring indices:
    a file k indices off costs about 2 + 2 log2(k) runs (None: no value, a bisection of the whole range).
    For a monotone passes() the index found does not depend on `near`."""
    step = 1
    if near is None:
        near, step = (lowest + highest) // 2, (highest - lowest + 1) // 2
    near = min(max(near, lowest), highest)
    if passes(near):                # the boundary lies at `near` or below it
        hi = near
        while True:
            if hi == lowest:
                return lowest
            lo = max(hi - step, lowest)
            if not passes(lo):
                break
            hi, step = lo, 2 * step
    else:                           # ... or above it
        lo = near
        while True:
            if lo == highest:
                return None
            hi = min(lo + step, highest)
            if passes(hi):
                break
            lo, step = hi, 2 * step
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi


def _widest(passes: dict, lowest: int, highest: int, near: int | None) -> int | None:
    """The greatest of the states' first passing grid indices (passes: state -> passes(index), each failing
    below its own boundary and holding from it on, as _first_passing wants it): the narrowest pulse that works
    in every state; None where a state works nowhere. The first state is searched from `near`; each next one
    is asked at the widest index so far and, only where it fails there, searched above it (from `near` where
    that is higher). A state whose boundary lies lower costs one run, so the cheapest order puts the widest
    state first; the result does not depend on the order."""
    widest = None
    for passes_in in passes.values():
        if widest is None:
            widest = _first_passing(passes_in, lowest, highest, near)
        elif not passes_in(widest):
            start = max(widest + 1, near if near is not None else lowest)
            widest = _first_passing(passes_in, widest + 1, highest, start) if widest < highest else None
        if widest is None:
            return None
    return widest


def _q_levels_covered(levels: dict, what: str) -> None:
    """levels: state -> Q (of VDD) before the tested edge in each of its runs. Each state must hold one rail
    level in all its runs, and the states together both Q = 0 and Q = 1 (a divider's state is set by its
    count of clock cycles only: this is where a count that does not give the Q meant shows); else an error."""
    seen = {state: {round(v) for v in vs} for state, vs in levels.items()}
    if any(len(q) != 1 for q in seen.values()) or set().union(*seen.values()) != {0, 1}:
        raise sim.SimError(f"{what}: Q before the tested edge, by state, was {seen}: "
                           "not Q = 0 and Q = 1, each state at one level")


LEVEL_BAND = 0.2           # of VDD: Q this close to a level is at it (a capture, a toggle, a state)


def _at(level: float, want: float) -> bool:
    """Is Q (of VDD) at `want` (0 or 1), within LEVEL_BAND?"""
    return abs(level - want) <= LEVEL_BAND


def _stated(value) -> float | None:
    """The file's value where a search starts (value: a function giving it), None where the file lacks it."""
    try:
        return float(value())
    except KeyError:
        return None


def _only_missed_crossings(message: str) -> bool:
    """An ngspice error report that says nothing but that a `WHEN` measurement found no crossing."""
    errors = [line for line in message.splitlines() if line.strip().lower().startswith("error")]
    return bool(errors) and all("out of interval" in line for line in errors)


def _energy_meas(name: str, t0: float, t1: float) -> list[str]:
    return [f"{name}_vdd INTEG i(Vsup) FROM={t0:.4f}n TO={t1:.4f}n", f"{name}_vss INTEG i(Vgnd) FROM={t0:.4f}n TO={t1:.4f}n"]


def _energy(m: dict, name: str, vdd: float) -> float:
    """(E_VDD + E_VSS) / 2 in pJ: Vsup's current is negative while it delivers."""
    return (-m[f"{name}_vdd"] + m[f"{name}_vss"]) * vdd / 2 * 1e12


# ---------------------------------------------------------------- CLK -> Q / QB

def arc_run(dut, pvt, slew: float, loads: dict[str, float], work: Path) -> dict:
    """Three rising CLK edges (tspc_dff: D = 0, 1, 0 before them). Per edge k: each output's level before
    and after, its 50 % delay and 20-80 % transition when it moved, the edge's energy; and each output's
    level over every falling edge."""
    vdd, full = pvt.vdd_v, slew / 0.6
    half = full + SETTLE_NS + SETTLE_NS_PER_PF * max(loads.values())
    rise = [1.0 + full + 2 * k * half for k in range(3)]
    fall = [t + half for t in rise]
    clk = _edges(0, [e for k in range(3) for e in ((rise[k], 1, slew), (fall[k], 0, slew))], vdd)
    sources = {"CLK": clk}
    if dut.has_d:
        sources["D"] = _edges(0, [(fall[0] + half / 2, 1, 0.02), (fall[1] + half / 2, 0, 0.02)], vdd)
    stop = fall[-1] + full
    meas = []
    for k in range(3):
        t0, t1 = rise[k] - full / 2, fall[k] - full / 2
        meas += _energy_meas(f"e{k}", t0, t1)
        for out in ("Q", "QB"):
            o = f"v(n_{out.lower()})"
            meas += [f"{out}_pre{k} FIND {o} AT={t0 - 0.01:.4f}n", f"{out}_post{k} FIND {o} AT={t1 - 0.01:.4f}n",
                     f"{out}_fallpost{k} FIND {o} AT={(fall[k] + half - full / 2 - 0.01) if k < 2 else stop - 0.01:.4f}n"]
            for pct in (20, 50, 80):
                meas.append(f"{out}_c{pct}_{k} WHEN {o}={vdd * pct / 100:.5f} CROSS=1 TD={t0:.4f}n")
    # a crossing that does not happen is an ngspice failure (".meas ... failed"): ask only where it moved
    tag = f"arc_{pvt.lib_name}_{slew:g}_" + "_".join(f"{p}{c:g}" for p, c in loads.items())
    try:
        m = _measure(dut, pvt, tag, sources, loads, stop, meas, work, ARC_STEP_PS)
    except sim.SimError:
        m = _measure(dut, pvt, tag + "_levels", sources, loads, stop,
                     [x for x in meas if " WHEN " not in x], work, ARC_STEP_PS)
        moved = [(out, k) for out in ("Q", "QB") for k in range(3)
                 if (m[f"{out}_pre{k}"] > vdd / 2) != (m[f"{out}_post{k}"] > vdd / 2)]
        keep = [x for x in meas if " WHEN " not in x or any(x.startswith(f"{o}_c") and x.split()[0].endswith(f"_{k}")
                                                          for o, k in moved)]
        m = _measure(dut, pvt, tag + "_moved", sources, loads, stop, keep, work, ARC_STEP_PS)
    out = {"rise": rise, "edges": []}
    for k in range(3):
        e = {"energy_pj": _energy(m, f"e{k}", vdd)}
        for o in ("Q", "QB"):
            pre, post = m[f"{o}_pre{k}"] / vdd, m[f"{o}_post{k}"] / vdd
            e[o] = {"pre": pre, "post": post, "after_fall": m[f"{o}_fallpost{k}"] / vdd}
            if (pre > 0.5) != (post > 0.5):
                e[o]["delay_ns"] = m[f"{o}_c50_{k}"] * 1e9 - rise[k]
                e[o]["transition_ns"] = abs(m[f"{o}_c80_{k}"] - m[f"{o}_c20_{k}"]) * 1e9
                e[o]["dir"] = "rise" if post > 0.5 else "fall"
        out["edges"].append(e)
    return out


def _arc_values(run: dict) -> dict:
    """{(out, 'rise'|'fall'): (delay, transition)} and {'rise'|'fall' of Q: edge energy} of the moving edges
    after the first."""
    arcs, energy = {}, {}
    for e in run["edges"][1:]:
        for o in ("Q", "QB"):
            if "dir" in e[o]:
                arcs[(o, e[o]["dir"])] = (e[o]["delay_ns"], e[o]["transition_ns"])
        if "dir" in e["Q"]:
            energy[e["Q"]["dir"]] = e["energy_pj"]
    return arcs, energy


# ---------------------------------------------------------------- points between table points

def between(index: np.ndarray, k: int) -> float:
    """The geometric middle of index[k] and index[k + 1]."""
    return float(round(math.sqrt(index[k] * index[k + 1]), 5))


def arc_points(slews: np.ndarray, loads: np.ndarray) -> list[tuple[float, float]]:
    """Slews of the table between its loads (where bilinear interpolation holds to well under 1 %, and
    between slews it does not: 3 % at 5 points), at small loads where rise and fall differ most, and at
    the largest; the last one also with both outputs loaded."""
    n, m = len(slews), len(loads)
    return [(float(slews[0]), between(loads, 0)), (float(slews[n - 2]), between(loads, 0)),
            (float(slews[n // 2]), between(loads, m - 2))]


# ---------------------------------------------------------------- the whole check of one file

class Check:
    """The independent measurements for one cell at one corner, made for the tables of `lib_text` (their
    indices and the limits they state) and compared with any text of the same cell (a damaged copy too)."""

    def __init__(self, cell: str, corner: str, lib_text: str, dut: bench.Dut | None = None):
        self.cell, self.corner = cell, corner
        self.pvt = libbench.pvt(corner)
        self.dut = dut or bench.extracted(cell)
        self.work = WORK / cell / corner
        self.lib = libparse.parse(lib_text)
        self.c = self.lib.one("cell", cell)
        self.tol = tolerance()
        self.m: dict = {}

    # tables of the file under check
    def table(self, pin: str, name: str, *, timing_type: str | None = None, when: str | None = None,
              lib: libparse.Group | None = None) -> libparse.Table:
        select = {k: v for k, v in (("timing_type", timing_type), ("when", when)) if v is not None}
        return libparse.pin_table(lib or self.lib, self.cell, pin, name, **select)

    def key(self, *parts) -> str:
        return ".".join([self.cell, self.corner, *map(str, parts)])

    # ------------------------------------------------ the measurements (cached per deck by knip.sim)
    def tasks(self) -> dict:
        """{key: (function, *args)} of every independent measurement, the searches first (each a chain of
        runs, the single runs fill the cores around them)."""
        slews, loads = self.table("Q", "cell_rise", timing_type="rising_edge").index
        self.m["arc_points"] = arc_points(slews, loads)
        searches, runs = {}, {}
        if self.dut.has_d:
            d_slews, clk_slews = self.table("D", "rise_constraint", timing_type="setup_rising").index
            # D slew between the first two, CLK slew between the last two: towards the slowest CLK edges the hold
            # boundary turns into a cliff, and bilinear interpolation lies furthest from it there (issue 28: the
            # typ hold fall_constraint of tspc_dff lay 4.9 ps on the failing side of the capture at this point)
            self.m["constraint_point"] = (between(d_slews, 0), between(clk_slews, len(clk_slews) - 2))
            for kind in ("setup", "hold"):
                for rises in (True, False):
                    stated = _stated(lambda: self.table("D", f"{'rise' if rises else 'fall'}_constraint",
                                                        timing_type=f"{kind}_rising").at(*self.m["constraint_point"]))
                    searches[(kind, rises)] = (self._constraint, *self.m["constraint_point"], rises, kind == "hold",
                                               stated)
        self.m["mpw_slews"] = {}
        for high, kind in ((True, "rise_constraint"), (False, "fall_constraint")):
            mpw = self.table("CLK", kind, timing_type="min_pulse_width")
            self.m["mpw_slews"][high] = [between(mpw.index[0], 0), between(mpw.index[0], 1)]
            for s in self.m["mpw_slews"][high]:
                searches[("mpw", high, s)] = (self._min_pulse, s, high, mpw.at(s))
        clk = self.c.one("pin", "CLK")
        searches[("period",)] = (self._min_period, _stated(lambda: clk.attr("min_period")))
        searches[("reach",)] = (self._slew_reach, float(slews[-1]), _stated(lambda: clk.attr("max_transition")))
        for s, c in self.m["arc_points"]:
            for pin in ("Q", "QB"):
                runs[("arc", pin, s, c)] = (arc_run, self.dut, self.pvt, s, {pin: c, _other(pin): loads[0]}, self.work)
            runs[("arc_min", s)] = (arc_run, self.dut, self.pvt, s, {"Q": loads[0], "QB": loads[0]}, self.work)
        s, c = self.m["both_loaded"] = self.m["arc_points"][-1]
        runs[("arc_both", s, c)] = (arc_run, self.dut, self.pvt, s, {"Q": c, "QB": c}, self.work)
        clk_power = self.table("CLK", "fall_power", when=next(iter(self._whens("CLK"))))
        self.m["clk_slew"] = between(clk_power.index[0], 1)
        runs[("clk",)] = (self._clock_energy, self.m["clk_slew"], float(loads[0]))
        if self.dut.has_d:
            self.m["d_slew"] = between(self.table("D", "rise_power", when="CLK").index[0], 0)
            runs[("d",)] = (self._d_energy, self.m["d_slew"], float(loads[0]))
        for state in self._leak_states():
            runs[("leak", state)] = (self._leakage, state, libbench.LEAK_READ_NS)
        for pin in self._inputs():
            runs[("cap", pin)] = (self._pin_cap, pin, liberty.CAP_SLEW_NS)
        return {**searches, **runs}

    def measure(self, jobs: int = 8) -> dict:
        return measure_all([self], jobs)[0].m

    # ------------------------------------------------ benches of their own
    def _clock_energy(self, slew: float, load: float) -> dict:
        """tspc_dff: rising edges that hold Q (D = Q = 0, D = Q = 1) and falling edges in the four (D, Q)
        states, each in its steady state: after a full clock cycle in that state (the dynamic nodes take a
        cycle to settle: at typ the fall right after the rise that raised Q cost -1.18 fJ, the steady D = Q = 1
        fall -1.70 fJ), D moved to D != Q in the high phase after a rise that held Q. A divider: the falling
        edges after Q rose and after it fell, past its first cycle (its steady state toggles every cycle)."""
        vdd, full = self.pvt.vdd_v, slew / 0.6
        settle = libbench.STATE_SETTLE_NS     # the windows' length is part of what the entry is
        gap = full + settle
        t = 1.0 + full
        clk, d, windows = [], [], {}

        def clock(new: int, name: str | None) -> None:
            nonlocal t
            clk.append((t, new, slew))
            if name:
                windows[name] = (t - full / 2, t - full / 2 + gap)
            t += gap

        def data(new: int, _name: None) -> None:
            nonlocal t
            d.append((t, new, 0.02))
            t += settle

        if self.dut.has_d:
            for step in ("C1", "C0",                        # Q = 0
                         "C1", "C0",                        # a full cycle at !D&!Q
                         "C1 rise !D&!Q", "C0 fall !D&!Q",
                         "C1", "D1", "C0 fall D&!Q",
                         "C1", "C0",                        # Q rises
                         "C1", "C0",                        # a full cycle at D&Q
                         "C1 rise D&Q", "C0 fall D&Q",
                         "C1", "D0", "C0 fall !D&Q"):
                kind, _, name = step.partition(" ")
                (clock if kind[0] == "C" else data)(int(kind[1]), name or None)
        else:
            for k in range(4):
                clock(1, None)
                clock(0, f"fall {k}")
        sources = {"CLK": _edges(0, clk, vdd)}
        if self.dut.has_d:
            sources["D"] = _edges(0, d, vdd)
        meas = []
        for name, (t0, t1) in windows.items():
            n = "w" + "".join(ch if ch.isalnum() else "_" for ch in name)
            meas += _energy_meas(n, t0, t1) + [f"{n}_q FIND v(n_q) AT={t1 - 0.01:.4f}n"]
        m = _measure(self.dut, self.pvt, f"clk_energy_{slew:g}", sources, {"Q": load, "QB": load}, t, meas, self.work,
                     ARC_STEP_PS)
        out = {}
        for name in windows:
            n = "w" + "".join(ch if ch.isalnum() else "_" for ch in name)
            edge, _, state = name.partition(" ")
            q = m[f"{n}_q"] > vdd / 2
            if not self.dut.has_d:
                if state == "0":
                    continue    # after an edge from an unknown start
                state = "Q" if q else "!Q"
            elif q != ("!Q" not in state):
                raise sim.SimError(f"{self.cell}: Q = {m[f'{n}_q'] / vdd:.2f} VDD after the '{name}' edge: "
                                   "the energy would be another state's")
            out.setdefault(f"{edge} {state}", _energy(m, n, vdd))
        return out

    def _d_energy(self, slew: float, load: float) -> dict:
        """D pulses away from Q and back, with CLK high and with CLK low, at Q = 0 and Q = 1: the mean per
        (direction, CLK level)."""
        vdd, full = self.pvt.vdd_v, slew / 0.6
        settle = libbench.STATE_SETTLE_NS
        t = 1.0
        clk, d, windows = [], [], {}
        half_edge = 0.02 / 0.6 / 2  # an unmeasured event's ramp starts after the window before it ends
        for q in (0, 1):
            t += half_edge
            d.append((t, q, 0.02)); t += settle
            clk.append((t, 1, 0.02)); t += settle
            for clk_name in ("CLK", "!CLK"):
                for new in (1 - q, q):
                    t += full / 2
                    d.append((t, new, slew))
                    windows[(("rise" if new else "fall"), clk_name, q)] = (t - full / 2, t + full / 2 + settle)
                    t += full / 2 + settle
                if clk_name == "CLK":
                    t += half_edge
                    clk.append((t, 0, 0.02)); t += settle
        meas = []
        for (edge, clk_name, q), (t0, t1) in windows.items():
            n = f"w_{edge}_{'h' if clk_name == 'CLK' else 'l'}_{q}"
            meas += _energy_meas(n, t0, t1)
        m = _measure(self.dut, self.pvt, f"d_energy_{slew:g}", {"CLK": _edges(0, clk, vdd), "D": _edges(0, d, vdd)},
                     {"Q": load, "QB": load}, t, meas, self.work, ARC_STEP_PS)
        out = {}
        for edge in ("rise", "fall"):
            for clk_name, c in (("CLK", "h"), ("!CLK", "l")):
                out[f"{edge} {clk_name}"] = np.mean([_energy(m, f"w_{edge}_{c}_{q}", vdd) for q in (0, 1)])
        return out

    def _capture(self, d_slew: float, clk_slew: float, d_rises: bool, hold: bool, offset: float,
                 phase_ns: float = libbench.CLK_PHASE_NS) -> float | None:
        """CLK -> Q of the tested edge (its last crossing while CLK is high), or None when Q does not end at
        the value it should capture, read SETTLE_NS after CLK's falling edge that follows, phase_ns (the stated
        phase, or a short one) after the edge's ramp and D's move: a half-captured value that drifts back over
        the phase, or that the falling edge takes back, fails (tspc_dff at slow, hold fall at 0.02/1.2 ns with
        D leaving 126 ps before the edge and CLK falling 2 ns after it: Q at VDD while CLK is high, 0 after)."""
        vdd = self.pvt.vdd_v
        new = 1 if d_rises else 0
        old = 1 - new
        cf, df = clk_slew / 0.6, d_slew / 0.6
        t_prime = 1.0 + cf
        t_edge = t_prime + 2 * (cf + SETTLE_NS) + df + 2.5
        high_until = t_edge + cf + phase_ns + max(offset, 0) * hold
        clk = _edges(0, [(t_prime, 1, clk_slew), (t_prime + cf + SETTLE_NS, 0, clk_slew), (t_edge, 1, clk_slew),
                         (high_until, 0, clk_slew)], vdd)
        # hold: D = new primes Q = new; D = old over the edge; D leaves for new `offset` after the edge. D takes
        # `old` 0.3 ns after the priming fall's 50 % point, inside a slow fall's ramp: a history of its own (the
        # benches try D in the high phase after the priming edge and 0.5 ns after the fall's ramp), and one that
        # moves tspc_dff's hold fall boundary up by as much as 15 ps at slow against the latter (0.1/0.7 ns:
        # -1.0 ps here, -17.0 ps with D 0.5 ns after the ramp)
        if hold:
            d = _edges(new, [(t_prime + cf + SETTLE_NS + 0.3, old, 0.02), (t_edge + offset, new, d_slew)], vdd)
            want = old
        else:
            d = _edges(old, [(t_edge - offset, new, d_slew)], vdd)
            want = new
        stop = high_until + cf + SETTLE_NS
        tag = (f"{'hold' if hold else 'setup'}_{'r' if d_rises else 'f'}_{d_slew:g}_{clk_slew:g}_{offset:+.5f}"
               f"_{phase_ns:g}")
        try:
            m = _measure(self.dut, self.pvt, tag, {"CLK": clk, "D": d}, {"Q": 0.001, "QB": 0.001}, stop,
                         [f"q_end FIND v(n_q) AT={stop - 0.01:.4f}n", f"q_pre FIND v(n_q) AT={t_edge - cf / 2:.4f}n",
                          f"tq WHEN v(n_q)={vdd / 2:.5f} {'RISE' if want else 'FALL'}=LAST "
                          f"TO={high_until - cf / 2:.4f}n"], self.work, PHASE_STEP_PS, PHASE_RELTOL)
        except sim.SimError as e:
            if _only_missed_crossings(str(e)):
                return None     # Q never crossed towards the value
            raise
        if not (_at(m["q_end"] / vdd, want) and _at(m["q_pre"] / vdd, new if hold else old)):
            return None
        return m["tq"] * 1e9 - t_edge

    def _constraint(self, d_slew: float, clk_slew: float, d_rises: bool, hold: bool, stated: float | None) -> dict:
        """The D timing (setup: before the edge, hold: after) at which CLK -> Q has grown by the stated
        push-out: the cell of a grid of 8 x SEARCH_PS in which it crosses the limit, searched from the file's
        value, and the crossing read between the cell's ends (where Q misses the value at the earlier end,
        the boundary is a cliff: the cell on a grid of SEARCH_PS, its later end); with CLK -> Q far from the
        edge, and the capture's pass/fail boundary searched from there (_capture_boundary)."""
        ref = self._capture(d_slew, clk_slew, d_rises, hold, libbench.FAR_NS)
        if ref is None:
            raise sim.SimError(f"{self.cell}: no capture with D {libbench.FAR_NS} ns from the edge")
        limit = ref * (1 + libbench.PUSHOUT)
        delay: dict[float, float | None] = {}

        def in_time(offset: float) -> bool:
            offset = round(offset, 6)
            if offset not in delay:
                delay[offset] = self._capture(d_slew, clk_slew, d_rises, hold, offset)
            return delay[offset] is not None and delay[offset] <= limit

        fine = SEARCH_PS * 1e-3
        coarse = 8 * fine
        lowest, highest = math.floor(-0.6 / coarse), math.ceil((0.6 + (d_slew + clk_slew) / 0.6) / coarse)
        near = None if stated is None else round(stated / coarse)
        k = _first_passing(lambda k: in_time(k * coarse), lowest, highest, near)
        if k is None or k == lowest:
            raise sim.SimError(f"{self.cell}: no boundary for the push-out within "
                               f"[{lowest * coarse:g}, {highest * coarse:g}] ns")
        lo, hi = round((k - 1) * coarse, 6), round(k * coarse, 6)
        d_lo, d_hi = delay[lo], delay[hi]
        if d_lo is not None:   # the delay is smooth here: where it crosses the limit
            value = lo + (hi - lo) * (d_lo - limit) / (d_lo - d_hi)
        else:
            value = _first_passing(lambda j: in_time(j * fine), 8 * (k - 1), 8 * k, None) * fine
        return {"value_ns": value, "clk_to_q_ns": ref,
                "capture_ns": self._capture_boundary(d_slew, clk_slew, d_rises, hold, k, (lowest, highest))}

    def _capture_boundary(self, d_slew: float, clk_slew: float, d_rises: bool, hold: bool, start: int,
                          grid: tuple[int, int]) -> float:
        """The smallest D timing at which the edge still captures (_capture) with the stated clock phase after
        it and with a short one (SETTLE_NS), the greater of the two (_widest): the pass/fail boundary no
        constraint may lie below, for it must hold for every phase up to the stated one, and which end is the
        harder depends on the entry (tspc_dff at typ: hold fall 61 ps after a long phase, -38 ps after a short
        one; setup fall -66 and +41 ps). On the push-out's grid of 8 x SEARCH_PS (indices `grid`) from `start`,
        the push-out's cell, at or above which it lies (the long phase's first runs are the push-out's), then to
        SEARCH_PS within the cell found."""
        fine = SEARCH_PS * 1e-3
        captures = {phase: (lambda j, phase=phase: self._capture(d_slew, clk_slew, d_rises, hold, round(j * fine, 6),
                                                                 phase) is not None)
                    for phase in (libbench.CLK_PHASE_NS, SETTLE_NS)}
        k = _widest({phase: (lambda k, c=c: c(8 * k)) for phase, c in captures.items()}, *grid, start)
        if k is None or k == grid[0]:
            raise sim.SimError(f"{self.cell}: no capture boundary within [{grid[0] * 8 * fine:g}, "
                               f"{grid[1] * 8 * fine:g}] ns")
        return round(_widest(captures, 8 * (k - 1) + 1, 8 * k, None) * fine, 6)

    def _pulse_states(self) -> dict:
        """The states the cell can be in at a pulse, name -> (full clock cycles before it, D, Q before the
        tested edge, the phase after that edge long): tspc_dff captures 1 from Q = 0 and 0 from Q = 1, and a
        pulse with D = Q must leave Q as it is; a divider's state is set by its count of cycles alone (D and Q
        None: one and two cycles give Q = 0 and Q = 1, whichever way round, and _q_levels_covered holds the
        runs to that). Each before a phase of libbench.CLK_PHASE_NS and of SETTLE_NS: a node the edge left
        part-way resolves in it, and which is the harder depends on the pulse."""
        base = ({"D&!Q": (1, 1, 0), "!D&Q": (1, 0, 1), "D&Q": (1, 1, 1), "!D&!Q": (1, 0, 0)} if self.dut.has_d
                else {"1 cycle": (1, None, None), "2 cycles": (2, None, None)})
        return {f"{name} {'long' if long else 'short'}": (*state, long)
                for name, state in base.items() for long in (True, False)}

    def _pulse(self, slew: float, high: bool, state: str, width: float) -> tuple[float, float]:
        """Q (of VDD) just before the tested edge and after it, in `state`: full clock cycles (tspc_dff: one,
        capturing D = Q before the pulse; a divider: as many as its state says), then the pulse, high or low,
        whose rising edge is the tested one (a low pulse's is its end); tspc_dff's D moves to its value in the
        phase before the pulse. The state's phase follows the tested edge (a high pulse's low phase after its
        end; a low pulse's high phase, then a falling edge), and Q is read SETTLE_NS after it, so a half-toggled
        Q that sinks back fails."""
        vdd, full = self.pvt.vdd_v, slew / 0.6
        cycles, d, q, long = self._pulse_states()[state]
        phase = full + SETTLE_NS
        after = full + (libbench.CLK_PHASE_NS if long else SETTLE_NS)
        clk = [(1.0 + full + k * phase, 1 - k % 2, slew) for k in range(2 * cycles)]
        t = clk[-1][0] + phase
        if high:
            clk += [(t, 1, slew), (t + width, 0, slew)]
            t_test, t_d, stop = t, clk[-3][0] + SETTLE_NS / 2, t + width + after
        else:
            clk += [(t, 1, slew), (t + phase, 0, slew), (t + phase + width, 1, slew),
                    (t + phase + width + after, 0, slew)]
            t_test, t_d, stop = t + phase + width, t + SETTLE_NS / 2, t + phase + width + after + phase
        sources = {"CLK": _edges(0, clk, vdd)}
        if self.dut.has_d:
            sources["D"] = _edges(q, [(t_d, d, 0.02)] if d != q else [], vdd)
        name = state.replace("!", "n").replace("&", "_").replace(" ", "")
        tag = f"mpw_{'h' if high else 'l'}_{slew:g}_{name}_{width:.5f}"
        m = _measure(self.dut, self.pvt, tag, sources, {"Q": 0.001, "QB": 0.001}, stop,
                     [f"q_pre FIND v(n_q) AT={t_test - full / 2:.4f}n", f"q_end FIND v(n_q) AT={stop - 0.01:.4f}n"],
                     self.work, *((PHASE_STEP_PS, PHASE_RELTOL) if long else (ARC_STEP_PS,)))
        pre, end = m["q_pre"] / vdd, m["q_end"] / vdd
        if not _at(pre, round(pre)) or (q is not None and round(pre) != q):
            raise sim.SimError(f"{self.cell}: Q = {pre:.2f} VDD before the tested edge of the {state} pulse "
                               f"({'high' if high else 'low'}, {slew:g} ns): not the state it was meant to test")
        return pre, end

    def _min_pulse(self, slew: float, high: bool, stated: float) -> float:
        """The narrowest pulse (high or low) that works in every state of _pulse_states: the widest of their
        narrowest, on a grid of SEARCH_PS from a full-swing pulse no wider than its ramps to 0.5 ns more.
        A pulse works when Q ends where the tested edge should leave it: D (tspc_dff), !Q (a divider)."""
        full = slew / 0.6
        res = SEARCH_PS * 1e-3
        width = lambda k: round(full + k * res, 6)
        levels: dict[str, list[float]] = {}

        def works(state: str, k: int) -> bool:
            pre, end = self._pulse(slew, high, state, width(k))
            levels.setdefault(state, []).append(pre)
            d = self._pulse_states()[state][1]
            return _at(end, d if d is not None else 1 - round(pre))

        highest = round(0.5 / res)
        near = min(max(round((stated - full) / res), 0), highest)

        def q_before(state: str) -> int:
            """Q before the tested edge; a divider's from its run at the file's width."""
            q = self._pulse_states()[state][2]
            if q is None:
                works(state, near)
                q = round(levels[state][0])
            return q

        # the states whose tested edge raises Q first: they needed the widest pulse at every slew tried (both
        # cells and corners, high and low pulses), and _widest costs least with the widest state first
        order = sorted(self._pulse_states(), key=q_before)
        k = _widest({st: (lambda k, st=st: works(st, k)) for st in order}, 0, highest, near)
        if k is None:
            raise sim.SimError(f"{self.cell}: no pulse of {full + 0.5} ns works in every state")
        _q_levels_covered(levels, f"{self.cell} {'high' if high else 'low'} pulse at {slew:g} ns")
        return width(k)

    def _divides(self, period_ns: float, slew_ns: float | None = None) -> bool:
        """The divider (tspc_dff: QB to D outside the cell) on a clock of edges min(5 % T, 20 ps) (or a 20-80 %
        slew), judged by knip.division over its last periods."""
        vdd = self.pvt.vdd_v
        edge = slew_ns / 0.6 if slew_ns else min(0.05 * period_ns, 0.02)
        cycles = division.SETTLE_CYCLES + division.COUNT_CYCLES + 1
        dut = self.dut
        ports = [p for p in dut.ports if p != "D"]
        wrap = f"libcheck_div_{dut.name}"
        netlist = dut.netlist + (f".subckt {wrap} {' '.join(ports)}\nXi "
                                 f"{' '.join('QB' if p == 'D' else p for p in dut.ports)} {dut.name}\n.ends\n")
        clock = f"PULSE(0 {vdd} {period_ns / 2:.5f}n {edge:.5f}n {edge:.5f}n {period_ns / 2 - edge:.5f}n {period_ns:.5f}n)"
        tag = f"div_{period_ns:.5f}" + (f"_{slew_ns:g}" if slew_ns else "")
        d = self.work / tag
        node = {"CLK": "ck", "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}
        body = f"Vsup vdd 0 {vdd}\nVck ck 0 {clock}\nCq q 0 2f\nXd {' '.join(node[p] for p in ports)} {wrap}"
        step = min(period_ns * 1e3 / 200, 20.0)
        sim.run(sim.deck(f"libcheck divider {tag}", self.pvt.corner, body, includes=[netlist],
                         control=f"tran {step:g}p {cycles * period_ns:.4f}n\nwrdata {tag}.dat v(q)"), d, tag)
        data = sim.read_wrdata(d / f"{tag}.dat")
        return bool(division.judge(data["time"], data["v(q)"] - vdd / 2, 1e9 / period_ns,
                                   floor_v=libbench.SWING_FLOOR * vdd, count_cycles=division.COUNT_CYCLES))

    def _min_period(self, stated_ns: float | None) -> float:
        """The shortest period at which the divider divides, on a grid of ratio 1 + PERIOD_SEARCH within
        PERIOD_RANGE_NS."""
        ratio = math.log1p(PERIOD_SEARCH)
        period = lambda k: round(math.exp(k * ratio), 6)
        lowest, highest = (math.ceil(math.log(PERIOD_RANGE_NS[0]) / ratio),
                           math.floor(math.log(PERIOD_RANGE_NS[1]) / ratio))
        near = None if stated_ns is None else round(math.log(stated_ns) / ratio)
        k = _first_passing(lambda k: self._divides(period(k)), lowest, highest, near)
        if k is None or k == lowest:
            return math.nan     # no boundary within the range: the comparison fails
        return period(k)

    def _slew_reach(self, last_slew: float, stated: float | None) -> float:
        """The largest CLK slew up to the tables' last at which the divider still divides (at 100 MHz), on a
        grid of 1 % of the last slew counted down from it (0: it divides at none)."""
        period, res = 1e9 / libbench.SLEW_REACH_HZ, 0.01 * last_slew
        slew = lambda k: round(last_slew - k * res, 5)
        near = None if stated is None else round((last_slew - stated) / res)
        k = _first_passing(lambda k: self._divides(period, slew(k)), 0, 99, near)
        return 0.0 if k is None else slew(k)

    def _leak_states(self) -> list[str]:
        return [g.attr("when") for g in self.c.find("leakage_power")]

    def _leakage(self, when: str, read_ns: float) -> float:
        """Supply power over the LEAK_AVERAGE_NS that end read_ns after the last edge, in the state `when`
        (tspc_dff: an edge captures D = Q, CLK stays, D moves; a divider: one or two edges)."""
        vdd = self.pvt.vdd_v
        state = {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")}
        for n in ([1] if self.dut.has_d else [1, 2]):
            clk = []
            t = 1.0
            for _ in range(n):
                clk += [(t, 1, 0.02), (t + SETTLE_NS, 0, 0.02)]
                t += 2 * SETTLE_NS
            if state["CLK"]:
                clk.pop()
            last = clk[-1][0]
            sources = {"CLK": _edges(0, clk, vdd)}
            if self.dut.has_d:
                moves = state["D"] != state["Q"]
                last += SETTLE_NS if moves else 0
                sources["D"] = _edges(state["Q"], [(last, state["D"], 0.02)] if moves else [], vdd)
            stop = last + read_ns
            t0 = stop - min(libbench.LEAK_AVERAGE_NS, read_ns / 2)
            m = _measure(self.dut, self.pvt, f"leak_{when.replace('!', 'n').replace('&', '_')}_{read_ns:g}_{n}",
                         sources, {"Q": 0.001, "QB": 0.001}, stop,
                         [f"i_avg AVG i(Vsup) FROM={t0:.4f}n TO={stop:.4f}n", f"q_end FIND v(n_q) AT={stop - 0.01:.4f}n"],
                         self.work, step_ps=stop * 1e3 / LEAK_STEPS, drift_reltol=LEAK_RELTOL)
            if (m["q_end"] > vdd / 2) == bool(state["Q"]):
                return -m["i_avg"] * vdd * 1e12
        raise sim.SimError(f"{self.cell}: no run held {when}")

    def _inputs(self) -> list[str]:
        return [p.args[0] for p in self.c.find("pin") if p.attrs.get("direction") == "input"]

    def _pin_cap(self, pin: str, slew: float) -> float:
        vdd, full = self.pvt.vdd_v, slew / 0.6
        t_r, t_f = 1.0 + full, 1.0 + 2 * full + SETTLE_NS
        sources = {p: "DC 0" for p in self._inputs()}
        sources[pin] = _edges(0, [(t_r, 1, slew), (t_f, 0, slew)], vdd)
        win = full / 2 + 0.3
        m = _measure(self.dut, self.pvt, f"cap_{pin}_{slew:g}", sources, {}, t_f + full + SETTLE_NS,
                     [f"qr INTEG i(Vin_{pin.lower()}) FROM={t_r - win:.4f}n TO={t_r + win:.4f}n",
                      f"qf INTEG i(Vin_{pin.lower()}) FROM={t_f - win:.4f}n TO={t_f + win:.4f}n"], self.work, ARC_STEP_PS)
        return (abs(m["qr"]) + abs(m["qf"])) / 2 / vdd * 1e12

    def _whens(self, pin: str) -> list[str]:
        return [g.attrs["when"] for g in self.c.one("pin", pin).find("internal_power") if "when" in g.attrs]

    # ------------------------------------------------ the comparison
    def compare(self, lib: str | libparse.Group | None = None) -> list[Finding]:
        """Every entry of `lib` (Liberty text or its parse; default: the measured file) against the
        measurements. A table the file lacks, or holds under another timing type or state, fails."""
        lib = libparse.parse(lib) if isinstance(lib, str) else (lib or self.lib)
        cell = lib.one("cell", self.cell)
        r, tol, out = self.m["results"], self.tol, []

        def add(key: str, table, measured: float, floor: float = 0.0, scale: float | None = None) -> None:
            """table: a function giving the file's value (it may raise KeyError: the entry is missing)."""
            try:
                value = table()
            except KeyError as e:
                out.append(Finding(self.key(*key.split("|")), False, f"missing: {e}"))
                return
            ok = _close(value, measured, tol, floor) if scale is None else abs(value - measured) <= tol * scale
            out.append(Finding(self.key(*key.split("|")), bool(ok),
                               f"table {value:.6g}, simulated {measured:.6g}" + (f" (scale {scale:.4g})" if scale else "")))

        def tab(pin: str, name: str, *at: float, **kw):
            return lambda: self.table(pin, name, lib=lib, **kw).at(*at)

        # arcs, their energy, and what the waveforms say of type, sense and function
        for s, c in self.m["arc_points"]:
            e_min = _arc_values(r[("arc_min", s)])[1]
            for pin in ("Q", "QB"):
                run = r[("arc", pin, s, c)]
                arcs, energy = _arc_values(run)
                for d in ("rise", "fall"):
                    delay, trans = arcs[(pin, d)]
                    add(f"{pin}|cell_{d}|{s:g},{c:g}", tab(pin, f"cell_{d}", s, c, timing_type="rising_edge"), delay)
                    add(f"{pin}|{d}_transition|{s:g},{c:g}", tab(pin, f"{d}_transition", s, c, timing_type="rising_edge"),
                        trans)
                    q_edge = d if pin == "Q" else ("fall" if d == "rise" else "rise")
                    # less the load's own C V^2 / 2: OpenSTA adds that itself, as switching power
                    add(f"{pin}|{d}_power|{s:g},{c:g}", tab(pin, f"{d}_power", s, c),
                        energy[q_edge] - e_min[q_edge] / 2 - c * self.pvt.vdd_v ** 2 / 2, ENERGY_FLOOR_PJ)
                out += self._arc_kind(cell, run, pin, f"{s:g},{c:g}")
        s, c = self.m["both_loaded"]
        arcs, _ = _arc_values(r[("arc_both", s, c)])
        for pin in ("Q", "QB"):     # each output's delay with the other one loaded too: its own driver
            for d in ("rise", "fall"):
                add(f"{pin}|cell_{d}|both_loaded|{s:g},{c:g}", tab(pin, f"cell_{d}", s, c, timing_type="rising_edge"),
                    arcs[(pin, d)][0])
        # CLK power by state: an edge that switches Q has 0 here
        found = r[("clk",)]
        s = self.m["clk_slew"]
        for name, value in found.items():
            edge, state = name.split(" ")
            add(f"CLK|{edge}_power|{state}", tab("CLK", f"{edge}_power", s, when=state), value, ENERGY_FLOOR_PJ)
        for state in {n.split(" ")[1] for n in found}:
            if f"rise {state}" not in found:
                try:
                    t = self.table("CLK", "rise_power", lib=lib, when=state)
                    ok, what = not t.index and t.at() == 0.0, f"is {t.values}"
                except KeyError as e:
                    ok, what = False, f"missing: {e}"
                out.append(Finding(self.key("CLK", "rise_power", state), ok, "a rising edge in this state switches "
                                   f"Q: its energy is the outputs' tables', this one must be 0 ({what})"))
        if self.dut.has_d:
            for name, value in r[("d",)].items():
                edge, state = name.split(" ")
                add(f"D|{edge}_power|{state}", tab("D", f"{edge}_power", self.m["d_slew"], when=state), value,
                    ENERGY_FLOOR_PJ)
            ds, cs = self.m["constraint_point"]
            for kind in ("setup", "hold"):
                for rises in (True, False):
                    got = r[(kind, rises)]
                    edge = "rise" if rises else "fall"
                    table = tab("D", f"{edge}_constraint", ds, cs, timing_type=f"{kind}_rising")
                    add(f"D|{kind}_rising|{edge}_constraint|{ds:g},{cs:g}", table, got["value_ns"],
                        scale=got["clk_to_q_ns"])
                    out.append(self._not_failing(table, got["capture_ns"],
                                                 f"D|{kind}_rising|{edge}_constraint|capture|{ds:g},{cs:g}"))
        for high, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            for s in self.m["mpw_slews"][high]:
                add(f"CLK|min_pulse_width|{name}|{s:g}",
                    tab("CLK", name, s, timing_type="min_pulse_width"), r[("mpw", high, s)])
        add("CLK|min_period", lambda: float(cell.one("pin", "CLK").attr("min_period")), r[("period",)])
        out += self._input_timing_types(cell)
        out += self._limits(lib, cell)
        leak = {g.attrs.get("when"): g for g in cell.find("leakage_power")}
        for state in self._leak_states():
            add(f"leakage_power|{state}", lambda st=state: float(leak[st].attr("value")), r[("leak", state)])
        add("cell_leakage_power", lambda: float(cell.attr("cell_leakage_power")),
            float(np.mean([r[("leak", s)] for s in self._leak_states()])))
        for pin in self._inputs():
            add(f"{pin}|capacitance", lambda p=pin: float(cell.one("pin", p).attr("capacitance")), r[("cap", pin)])
        return out

    def _not_failing(self, table, boundary: float, where: str) -> Finding:
        """A setup or hold value (table: a function giving it) never on the failing side of the capture's
        pass/fail boundary, to the search's resolution."""
        try:
            value = table()
        except KeyError as e:
            return Finding(self.key(*where.split("|")), False, f"missing: {e}")
        return Finding(self.key(*where.split("|")), value >= boundary - SEARCH_PS * 1e-3,
                       f"table {value:.6g} against the capture boundary {boundary:.6g} (Q read after the clock's "
                       f"next phase): no lower than it by more than {SEARCH_PS:g} ps")

    def _arc_kind(self, cell: libparse.Group, run: dict, pin: str, where: str) -> list[Finding]:
        """timing_type, timing_sense, the output's function and the ff's next_state, from one arc run."""
        edges = run["edges"][1:]
        timing = next(g for g in cell.one("pin", pin).find("timing") if g.attrs.get("related_pin") == "CLK")
        moved_on_fall = _moved_on_fall(run, pin)
        dirs = {e[pin].get("dir") for e in edges} - {None}
        kind = "falling_edge" if moved_on_fall else "rising_edge"
        sense = "non_unate" if dirs == {"rise", "fall"} else ("positive_unate" if dirs == {"rise"} else "negative_unate")
        q_is_not_qb = all((e["Q"]["post"] > 0.5) != (e["QB"]["post"] > 0.5) for e in run["edges"])
        function = "IQ" if pin == "Q" else "IQN"
        ff = cell.one("ff")
        if self.dut.has_d:      # D = 0, 1, 0 before the edges: Q takes it
            takes = [e["Q"]["post"] > 0.5 for e in run["edges"]] == [False, True, False]
            next_state = "D" if takes else "?"
        else:
            toggles = all((e["Q"]["pre"] > 0.5) != (e["Q"]["post"] > 0.5) for e in run["edges"])
            next_state = "IQN" if toggles else "?"
        return [Finding(self.key(pin, "timing_type", where), timing.attrs.get("timing_type") == kind,
                        f"table {timing.attrs.get('timing_type')}, simulated {kind}"),
                Finding(self.key(pin, "timing_sense", where), timing.attrs.get("timing_sense") == sense,
                        f"table {timing.attrs.get('timing_sense')}, simulated {sense}"),
                Finding(self.key(pin, "function", where),
                        q_is_not_qb and cell.one("pin", pin).attrs.get("function") == function,
                        f"table {cell.one('pin', pin).attrs.get('function')}, simulated {function}"
                        + ("" if q_is_not_qb else " (but QB is not !Q)")),
                Finding(self.key("ff", "next_state", where), ff.attrs.get("next_state") == next_state,
                        f"table {ff.attrs.get('next_state')}, simulated {next_state}")]

    def _input_timing_types(self, cell: libparse.Group) -> list[Finding]:
        """The inputs' timing groups: D's checks belong to the edge on which the arc runs saw Q move; CLK
        carries its pulse widths."""
        runs = [v for k, v in self.m["results"].items() if k[0] == "arc"]
        edge = "falling" if any(_moved_on_fall(run, "Q") for run in runs) else "rising"
        want = {"CLK": {"min_pulse_width"}, "D": {f"setup_{edge}", f"hold_{edge}"}}
        out = []
        for pin in self._inputs():
            got = {g.attrs.get("timing_type") for g in cell.one("pin", pin).find("timing")}
            out.append(Finding(self.key(pin, "timing_type"), got == want[pin], f"table {sorted(got)}, expected {sorted(want[pin])}"))
        return out

    def _limits(self, lib: libparse.Group, cell: libparse.Group) -> list[Finding]:
        """max_transition of CLK: the slew up to which the cell toggles, at most the tables' last slew;
        of D: the last D slew of its constraint tables; max_capacitance: the last load of the tables."""
        out, tol = [], self.tol
        slews, loads = self.table("Q", "cell_rise", timing_type="rising_edge").index
        expect = {("CLK", "max_transition"): min(self.m["results"][("reach",)], float(slews[-1])),
                  ("Q", "max_capacitance"): float(loads[-1]), ("QB", "max_capacitance"): float(loads[-1])}
        if self.dut.has_d:
            expect[("D", "max_transition")] = float(
                self.table("D", "rise_constraint", timing_type="setup_rising").index[0][-1])
        for (pin, attr), want in expect.items():
            try:
                got = float(cell.one("pin", pin).attr(attr))
            except KeyError as e:
                out.append(Finding(self.key(pin, attr), False, f"missing: {e}"))
                continue
            out.append(Finding(self.key(pin, attr), _close(got, want, tol) and got <= want * (1 + 1e-6),
                               f"table {got:g}, simulated reach of the cell and its tables {want:g}"))
        return out


def _moved_on_fall(run: dict, pin: str) -> bool:
    return any((e[pin]["post"] > 0.5) != (e[pin]["after_fall"] > 0.5) for e in run["edges"])


def _other(pin: str) -> str:
    return "QB" if pin == "Q" else "Q"


def measure_all(checks: list[Check], jobs: int = 8, progress=None) -> list[Check]:
    """The measurements of several checks in one pool (the searches of all first)."""
    tasks = [c.tasks() for c in checks]
    ordered = {}
    for searching in (True, False):
        for k, t in enumerate(tasks):
            for key, job in t.items():
                if (key[0] in ("setup", "hold", "mpw", "period", "reach")) == searching:
                    ordered[(k, key)] = job
    results = libbench.parallel(ordered, jobs, progress, "libcheck")
    for k, c in enumerate(checks):
        c.m["results"] = {key: value for (i, key), value in results.items() if i == k}
    return checks


def check(cell: str, corner: str, lib_text: str | None = None, jobs: int = 8) -> tuple[Check, list[Finding]]:
    """Measure and compare one committed Liberty file (or `lib_text`)."""
    suffix = "" if corner == "typ" else f"_{corner}"
    text = lib_text if lib_text is not None else liberty.lib_path(cell, suffix).read_text()
    c = Check(cell, corner, text)
    c.measure(jobs)
    return c, c.compare()


def report(findings: list[Finding]) -> str:
    bad = [f for f in findings if not f.ok]
    return "\n".join(f"{'ok  ' if f.ok else 'FAIL'} {f.key}: {f.what}" for f in (bad or findings))


if __name__ == "__main__":
    import sys
    from .kit import force_pdk_env
    force_pdk_env()
    cells = [a for a in sys.argv[1:] if a in liberty.CELLS] or list(liberty.CELLS)
    corners = [a for a in sys.argv[1:] if a not in liberty.CELLS] or list(liberty.LIBERTY_CORNERS)
    failed = False
    for cell in cells:
        for corner in corners:
            _, found = check(cell, corner)
            print(f"{cell} {corner}: {sum(f.ok for f in found)}/{len(found)} entries agree")
            print(report([f for f in found if not f.ok]) or "")
            failed |= not all(f.ok for f in found)
    sys.exit(1 if failed else 0)
