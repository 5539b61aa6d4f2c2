"""The benches behind the row cells' Liberty tables, on the one bench core (knip.bench: the Dut, its Wave):
ngspice transients of the extracted cell (knip.sim: kit .spiceinit, corner sections, one thread, every
failure an error), read with numpy. Each bench is a search (a generator that asks for transients and is
handed their waves); drive() runs many side by side, round by round, several transients to one ngspice
process (run_batch). knip.liberty arranges the results into tables; knip.libcheck holds the tables to decks
of its own.

Conventions are the kit library's (../shared/kit-notes/liberty.md):
* slews 20-80 %, delays 50 %-50 %; a ramp given a 20-80 % slew s runs rail to rail in s / 0.6;
* an event's energy is (E_VDD + E_VSS) / 2 over its window: the supply's energy and the energy that
  leaves by VSS, averaged, so a table carries half the C V^2 of the load it switches in rise and in fall
  alike, as the kit's tables do;
* every energy window runs from the event's ramp to the next event's ramp, the events the cell's own
  settling time apart (measured: settling()), and every node has settled (the window's last fifth must hold
  under 1 % of its energy, else an error);
* setup and hold by a CLK -> Q push-out of PUSHOUT, the kit's own criterion (measured on its flop).
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import division, sim, spec
from .bench import TAIL, Dut, Wave

SLEW_SPAN = 0.6            # 20-80 % of a linear ramp
FAST_SLEW_NS = 0.02        # the edge of an input that is not the table's variable
D_AFTER_FALL_NS = 0.2      # an arc run's D moves this long after a falling CLK edge ends: outside every rising-edge window


@dataclass(frozen=True)
class Pvt:
    lib_name: str
    corner: sim.Corner

    @property
    def vdd_v(self) -> float:
        return round(spec.load()["kit"]["core_supply_v"] * self.corner.vdd_scale, 4)


def pvt(corner: str) -> Pvt:
    """A corner of the spec with its Liberty name ([corners.<corner>].liberty)."""
    table = spec.corner_table(corner)
    if "liberty" not in table:
        raise KeyError(f"corner {corner!r} has no Liberty name in the spec; Liberty corners: "
                       f"{', '.join(spec.corner_set('liberty'))}")
    return Pvt(table["liberty"], sim.corner(corner))


# ---------------------------------------------------------------- stimulus, run and waveform

def ramp_ns(slew_ns: float) -> float:
    return slew_ns / SLEW_SPAN


def pwl(events: list[tuple[float, float]], v0: float, slew_ns: float, vdd: float) -> list[tuple[float, float]]:
    """PWL points (ns, V): start at v0 (fraction of VDD), then at each (t50_ns, level) a ramp whose 50 % point
    is t50. Two ramps closer than a ramp's length meet where their lines cross (a pulse narrower than its
    edges is a triangle that falls short of the rail)."""
    return [(round(t, 5), round(v * vdd, 4)) for t, v in ramp_points(events, v0, ramp_ns(slew_ns))]


def dc(volts: float) -> list[tuple[float, float]]:
    return [(0.0, volts)]


def ramp_points(events: list[tuple[float, float]], v0: float, full_ns: float) -> list[tuple[float, float]]:
    pts, level = [(0.0, v0)], v0
    for t50, new in events:
        a, b = (t50 - full_ns / 2, level), (t50 + full_ns / 2, new)
        if len(pts) > 1 and a[0] < pts[-1][0]:
            (t0, y0), (t1, y1) = pts[-2], pts[-1]
            k_prev, k_new = (y1 - y0) / (t1 - t0), (new - level) / full_ns
            tx = (level - y0 + k_prev * t0 - k_new * a[0]) / (k_prev - k_new)
            pts[-1] = (tx, y0 + k_prev * (tx - t0))
            pts.append(b)
        else:
            pts += [a, b]
        level = new
    return pts


def _bench_lines(dut: Dut, vdd: float, sources: dict[str, str], loads: dict[str, float]) -> list[str]:
    """Supplies, the pins' sources (ngspice source text) and loads (pF, to ground), and the cell."""
    nodes = {p: p.lower() for p in dut.ports}
    nodes.update(VDD="vdd", VSS="vss")
    lines = [f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    lines += [f"V{pin.lower()} {nodes[pin]} 0 {text}" for pin, text in sources.items()]
    lines += [f"C{pin.lower()} {nodes[pin]} 0 {c_pf:g}p" for pin, c_pf in loads.items()]
    lines.append(f"Xdut {' '.join(nodes[p] for p in dut.ports)} {dut.subckt}")
    return lines


def _probes(dut: Dut, currents: tuple[str, ...]) -> tuple[list[str], list[str]]:
    shown = [p for p in ("CLK", "D", "Q", "QB") if p in dut.ports]
    return shown, [f"v({p.lower()})" for p in shown] + ["i(vvdd)", "i(vvss)"] + [f"i(v{p.lower()})" for p in currents]


def _wave(data: dict, shown: list[str], currents: tuple[str, ...], vdd: float) -> Wave:
    return Wave(data["time"], {p: data[f"v({p.lower()})"] for p in shown}, vdd, i_vdd=-data["i(vvdd)"],
                i_vss=data["i(vvss)"], i={p: -data[f"i(v{p.lower()})"] for p in currents})


def run(dut: Dut, pvt: Pvt, tag: str, sources: dict[str, str], loads: dict[str, float], stop_ns: float,
        work: Path, *, max_step_ps: float | None = None) -> Wave:
    """One transient of the cell with the given pin sources (ngspice source text) and loads (pF, to ground)
    at ngspice's own step control; `max_step_ps` caps the step (the dividers' runs)."""
    shown, probes = _probes(dut, ())
    # ngspice's largest step is the smaller of the output step and a fiftieth of the run
    step = f"{max_step_ps:g}p" if max_step_ps else f"{stop_ns / 2000:.4g}n"
    control = f"tran {step} {stop_ns:g}n\nwrdata {tag}.dat {' '.join(probes)}"
    d = Path(work) / tag
    sim.run(sim.deck(f"{dut.name} {tag}", pvt.corner, "\n".join(_bench_lines(dut, pvt.vdd_v, sources, loads)),
                     includes=[dut.netlist], control=control), d, tag)
    return _wave(sim.read_wrdata(d / f"{tag}.dat"), shown, (), pvt.vdd_v)


# ---------------------------------------------------------------- many transients per ngspice process

# The Liberty benches' transients run under ngspice's truncation-error control tightened to RELTOL 1e-5,
# the step free up to TMAX_PS: on tspc_dff's fastest arc (0.02 ns CLK slew, 1 fF, typ) CLK -> Q lands within
# 0.01 ps, the 20-80 % transitions within 1.1 % and the edge energies within 0.1 % of a run capped at 0.5 ps,
# in 728 time points where the old 2 ps cap took 5090 (and 5 ps read transitions 2.5 % long). Quiet
# stretches between events cost a few points, so settling times are cheap.
RELTOL = 1e-5
TMAX_PS = 100.0
# Transients per ngspice process: the kit's models load once per batch (0.2 s, as long as a whole probe of a
# search), and a batch still leaves rounds of a few dozen transients several processes to share the cores.
BATCH = 8


@dataclass
class Stimulus:
    """One transient: each pin's PWL points ((t_ns, volts), ...), the loads (pF) and where it stops."""
    sources: dict
    loads: dict
    stop_ns: float
    currents: tuple = ()      # pins whose source current is recorded (Wave.i)
    tmax_ps: float = TMAX_PS

    def shape(self) -> tuple:
        """What transients must share to run in one deck: their sources and loads (by pin) and probes."""
        return tuple(self.sources), tuple(self.loads), self.currents


def _pwl_text(points) -> str:
    return "PWL(" + " ".join(f"{t:.5f}n {v:.4f}" for t, v in points) + ")"


def run_batch(dut: Dut, pvt: Pvt, label: str, stimuli: list[Stimulus], work: Path) -> list[Wave]:
    """The transients of one shape in one ngspice process: the first as the deck gives it, each next one
    after `alter`ing the sources and loads that differ (every transient starts from its own operating
    point). The deck's folder is named by its text, so a batch asked for again is read back (knip.sim)."""
    first = stimuli[0]
    if any(s.shape() != first.shape() for s in stimuli):
        raise ValueError(f"{label}: a batch holds transients of one shape only (sources, loads, probes)")
    shown, probes = _probes(dut, first.currents)
    lines = _bench_lines(dut, pvt.vdd_v, {p: _pwl_text(pts) for p, pts in first.sources.items()}, first.loads)
    control, before = [], None
    for k, s in enumerate(stimuli):
        if before is not None:
            control += [f"alter @v{p.lower()}[pwl] = [ " + " ".join(f"{t:.5f}e-9 {v:.4f}" for t, v in pts) + " ]"
                        for p, pts in s.sources.items() if pts != before.sources[p]]
            control += [f"alter c{p.lower()} {c:g}p" for p, c in s.loads.items() if c != before.loads[p]]
        control += [f"tran 1p {s.stop_ns:.5f}n 0 {s.tmax_ps:g}p", f"wrdata t{k}.dat {' '.join(probes)}"]
        before = s
    deck = sim.deck(f"{dut.name} {label}", pvt.corner, "\n".join(lines), includes=[dut.netlist],
                    control="\n".join(control), options=(f"reltol={RELTOL:g} trtol=1",))
    tag = f"{label}_{hashlib.sha1(deck.encode()).hexdigest()[:12]}"
    sim.run(deck, Path(work) / tag, tag)
    return [_wave(sim.read_wrdata(Path(work) / tag / f"t{k}.dat"), shown, first.currents, pvt.vdd_v)
            for k in range(len(stimuli))]


# A search is a generator: it yields the transients it needs next (a list of Stimulus), is sent their waves
# in the same order, and returns its result. drive() runs many searches side by side, round by round.

def _advance(key, search, waves, asks: dict, results: dict) -> None:
    try:
        stimuli = search.send(waves) if waves is not None else next(search)
    except StopIteration as done:
        results[key] = done.value
        return
    if not stimuli:
        raise ValueError(f"search {key!r} asked for no transient")
    asks[key] = stimuli


def together(searches: list):
    """Several searches as one, side by side: each round holds what every unfinished one asks for; returns
    their results in order."""
    results, asks = {}, {}
    for i, s in enumerate(searches):
        _advance(i, s, None, asks, results)
    while asks:
        waves = iter((yield [stim for stims in asks.values() for stim in stims]))
        pending, asks = asks, {}
        for i, stims in pending.items():
            _advance(i, searches[i], [next(waves) for _ in stims], asks, results)
    return [results[i] for i in range(len(searches))]


class Probes(dict):
    """A search's probes, position -> what search_of(position) found, at most `limit` of them (counted as
    asked for), else an error naming `what`."""

    def __init__(self, search_of, limit: int, what: str):
        super().__init__()
        self.search_of, self.limit, self.what, self.asked = search_of, limit, what, 0

    def at(self, positions: list):
        """A search: probe every position, side by side."""
        self.asked += len(positions)
        if self.asked > self.limit:
            raise sim.SimError(f"{self.what}: no boundary found within {self.limit} probes")
        self.update(zip(positions, (yield from together([self.search_of(x) for x in positions]))))


def drive(dut: Dut, pvt: Pvt, work: Path, searches: dict, jobs: int, progress=None, label: str = "") -> dict:
    """{key: result} of every search, run side by side (together): each round's transients BATCH of one shape
    to an ngspice process, the processes on `jobs` threads (the job slots bound them); progress(what) is
    told after each round."""
    search, waves, rounds = together(list(searches.values())), None, 0
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        while True:
            try:
                stimuli = search.send(waves) if waves is not None else next(search)
            except StopIteration as done:
                return dict(zip(searches, done.value))
            by_shape: dict = {}
            for k, stim in enumerate(stimuli):
                by_shape.setdefault(stim.shape(), []).append(k)
            chunks = [group[i:i + BATCH] for group in by_shape.values() for i in range(0, len(group), BATCH)]
            futures = [pool.submit(run_batch, dut, pvt, "batch", [stimuli[k] for k in chunk], work)
                       for chunk in chunks]
            found = {k: w for chunk, fut in zip(chunks, futures) for k, w in zip(chunk, fut.result())}
            waves = [found[k] for k in range(len(stimuli))]
            rounds += 1
            if progress:
                progress(f"{label} round {rounds}: {len(stimuli)} transients in {len(chunks)} processes")


def parallel(tasks: dict, jobs: int, progress=None, label: str = "") -> dict:
    """{key: (fn, *args)} run on `jobs` threads (each waits on its own ngspice process); progress(done, total,
    what) is told after each."""
    results = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(fn, *args): key for key, (fn, *args) in tasks.items()}
        for n, fut in enumerate(cf.as_completed(futures), 1):
            results[futures[fut]] = fut.result()
            if progress:
                progress(n, len(futures), f"{label} {futures[fut][0]}")
    return results


# ---------------------------------------------------------------- a timeline of input events

@dataclass
class Timeline:
    """Input events in order; each one's energy window runs from its ramp to the next event's ramp, and
    every event starts a full settling time after the one before."""
    vdd: float
    start: dict                 # pin -> initial level (0/1)
    slews: dict                 # pin -> slew (ns)
    settle_ns: float
    t_ns: float = 0.5
    events: list = field(default_factory=list)     # (t50_ns, pin, level, name)

    def at(self, pin: str, level: float, name: str = "") -> float:
        r = ramp_ns(self.slews[pin])
        if self.events:
            last_r = ramp_ns(self.slews[self.events[-1][1]])
            self.t_ns = self.events[-1][0] + last_r / 2 + self.settle_ns + r / 2
        else:
            self.t_ns = self.t_ns + r / 2
        self.events.append((round(self.t_ns, 4), pin, level, name))
        return self.t_ns

    def sources(self) -> dict:
        return {pin: pwl([(t, lvl) for t, p, lvl, _ in self.events if p == pin], v0, self.slews[pin], self.vdd)
                for pin, v0 in self.start.items()}

    def stop_ns(self) -> float:
        t, pin, _, _ = self.events[-1]
        return round(t + ramp_ns(self.slews[pin]) / 2 + self.settle_ns, 4)

    def window(self, k: int) -> tuple[float, float]:
        t, pin, _, _ = self.events[k]
        t0 = t - ramp_ns(self.slews[pin]) / 2
        if k + 1 < len(self.events):
            tn, pn, _, _ = self.events[k + 1]
            return t0, tn - ramp_ns(self.slews[pn]) / 2
        return t0, self.stop_ns()

    def energies(self, w: Wave, what: str) -> dict[str, float]:
        """The settled energy of every named event."""
        return {name: w.settled_energy_pj(*self.window(k), f"{what} {name}")
                for k, (_, _, _, name) in enumerate(self.events) if name}


def _edges_timeline(pvt: Pvt, slew_ns: float, settle_ns: float, edges: int = 3) -> Timeline:
    tl = Timeline(pvt.vdd_v, {"CLK": 0.0}, {"CLK": slew_ns}, settle_ns)
    for k in range(edges):
        tl.at("CLK", 1.0, f"edge{k}")
        tl.at("CLK", 0.0)
    return tl


def _d_between_edges(tl: Timeline, pvt: Pvt) -> list:
    """tspc_dff's D: 1 for the second rising edge, 0 for the third, each set just after a falling edge."""
    falls = [t for t, _, level, _ in tl.events if level == 0.0]
    half = ramp_ns(tl.slews["CLK"]) / 2
    return pwl([(falls[0] + half + D_AFTER_FALL_NS, 1.0), (falls[1] + half + D_AFTER_FALL_NS, 0.0)], 0.0,
               FAST_SLEW_NS, pvt.vdd_v)


# ---------------------------------------------------------------- the cell's own settling time

# Events follow each other after the cell's own settling time, measured once per cell and corner, instead of
# fixed nanoseconds: rising CLK edges of FAST_SLEW_NS with each output at the smallest and the largest load,
# SETTLE_PROBE_NS apart; settled is where, after the edge's ramp, the supply current above its quiet level
# has delivered all but SETTLE_SHARE of the edge's charge. Events wait SETTLE_TIMES that (interpolated in
# load) after the ramp before them ends, and every energy window is still refused if its last fifth holds
# over 1 % of its energy.
SETTLE_PROBE_NS = 6.0
SETTLE_SHARE = 1e-2
SETTLE_TIMES = 3.0
SETTLE_FLOOR_NS = 0.5
STATE_SETTLE_NS = 2.5      # the CLK and D energy runs' windows (the entries' definition, which libcheck shares)


@dataclass(frozen=True)
class Settling:
    loads_pf: tuple
    ns: tuple                  # measured settling after an edge at each load

    def at(self, load_pf: float) -> float:
        (c0, c1), (t0, t1) = self.loads_pf, self.ns
        return round(max(SETTLE_FLOOR_NS, SETTLE_TIMES * (t0 + (t1 - t0) * (load_pf - c0) / (c1 - c0))), 3)


def _settled_after(w: Wave, t0_ns: float, t1_ns: float) -> float:
    """ns from t0 (the end of an edge's ramp) until all but SETTLE_SHARE of the charge drawn in [t0, t1]
    (above the quiet current of its last fifth) has flowed."""
    m = (w.t >= t0_ns * 1e-9) & (w.t <= t1_ns * 1e-9)
    t, i = w.t[m], np.abs(w.i_vdd[m]) + np.abs(w.i_vss[m])
    quiet = float(np.mean(i[t >= (t1_ns - TAIL * (t1_ns - t0_ns)) * 1e-9]))
    flow = np.concatenate([[0.0], np.cumsum(np.maximum(i - quiet, 0)[1:] * np.diff(t))])
    return float(t[np.searchsorted(flow, (1 - SETTLE_SHARE) * flow[-1])] * 1e9 - t0_ns)


def settling(dut: Dut, pvt: Pvt, loads_pf: tuple[float, float]):
    """A search: the Settling of the cell (rising CLK edges, both outputs at each load)."""
    runs = []
    for load in loads_pf:
        tl = _edges_timeline(pvt, FAST_SLEW_NS, SETTLE_PROBE_NS)
        sources = tl.sources()
        if dut.has_d:
            sources["D"] = _d_between_edges(tl, pvt)
        runs.append((tl, Stimulus(sources, {"Q": load, "QB": load}, tl.stop_ns())))
    waves = yield [s for _, s in runs]
    ns = []
    for (tl, _), w in zip(runs, waves):
        edges = [k for k, e in enumerate(tl.events) if e[3]]
        ns.append(max(_settled_after(w, tl.window(k)[0] + ramp_ns(FAST_SLEW_NS), tl.window(k)[1]) for k in edges))
    return Settling(tuple(loads_pf), tuple(round(x, 4) for x in ns))


# ---------------------------------------------------------------- CLK -> Q / QB: delay, transition, energy

@dataclass
class ArcPoint:
    delay_ns: dict        # (pin, 'rise'|'fall') -> ns
    slew_ns: dict
    edge_pj: dict         # 'rise'|'fall' (of Q) -> energy of that CLK rising edge


def arc_point(dut: Dut, pvt: Pvt, slew_ns: float, load_pf: float, pin: str, min_load_pf: float, settle: Settling):
    """A search: CLK -> Q and QB with `pin` loaded by load_pf and the other output by min_load_pf: a priming
    edge, then an edge that raises Q and one that lowers it (tspc_dff: D moves just after each falling
    edge; a divider toggles on every edge)."""
    tl = _edges_timeline(pvt, slew_ns, settle.at(max(load_pf, min_load_pf)))
    rises = [t for t, _, level, _ in tl.events if level == 1.0]
    sources = tl.sources()
    if dut.has_d:
        sources["D"] = _d_between_edges(tl, pvt)
    loads = {p: (load_pf if p == pin else min_load_pf) for p in ("Q", "QB")}
    (w,) = yield [Stimulus(sources, loads, tl.stop_ns())]
    energies = tl.energies(w, f"{dut.name} arc {pin} {slew_ns:g} ns {load_pf:g} pF")
    delay, slew, edge = {}, {}, {}
    for rising in (True, False):
        t_q = w.crossings("Q", 0.5, rising, rises[1])[0]
        k = max(i for i, t in enumerate(rises) if t <= t_q)
        edge["rise" if rising else "fall"] = energies[f"edge{k}"]
        for p, r in (("Q", rising), ("QB", not rising)):
            t_out = w.crossings(p, 0.5, r, rises[k])[0]
            lo, hi = (0.2, 0.8) if r else (0.8, 0.2)
            t_lo, t_hi = w.crossings(p, lo, r, rises[k] - ramp_ns(slew_ns))[0], w.crossings(p, hi, r, rises[k])[0]
            key = (p, "rise" if r else "fall")
            delay[key], slew[key] = t_out - rises[k], t_hi - t_lo
    return ArcPoint(delay, slew, edge)


# ---------------------------------------------------------------- CLK and D energy by state

# tspc_dff's CLK energy run, (pin, level, name of a measured event): every measured edge in its steady state,
# after a full cycle in the same state, and a falling edge with D != Q after D moved in a high phase whose
# rise kept Q (a fall right after Q switched costs more: D = Q = 1 at typ and 0.1 ns, -1.12 fJ against -1.67
# steady)
DFF_CLOCK_SCRIPT = (("CLK", 1, ""), ("CLK", 0, ""), ("CLK", 1, ""), ("CLK", 0, ""),       # Q = 0, a cycle so
                    ("CLK", 1, "rise !D&!Q"), ("CLK", 0, "fall !D&!Q"),
                    ("CLK", 1, ""), ("D", 1, ""), ("CLK", 0, "fall D&!Q"),
                    ("CLK", 1, ""), ("CLK", 0, ""), ("CLK", 1, ""), ("CLK", 0, ""),       # Q rises, a cycle so
                    ("CLK", 1, "rise D&Q"), ("CLK", 0, "fall D&Q"),
                    ("CLK", 1, ""), ("D", 0, ""), ("CLK", 0, "fall !D&Q"))


def clock_energy(dut: Dut, pvt: Pvt, slew_ns: float, load_pf: float):
    """A search: energy of CLK edges that switch no output, by edge and state: {('rise'|'fall', when): pJ}.
    tspc_dff: rising edges that hold Q (D = Q), falling edges in each of the four (D, Q) states (D moved
    in the high half before two of them), each in its steady state; tspc_div2: falling edges after Q rose
    and after it fell (it switches on every rise)."""
    tl = Timeline(pvt.vdd_v, {"CLK": 0.0, **({"D": 0.0} if dut.has_d else {})}, {"CLK": slew_ns, "D": FAST_SLEW_NS},
                  STATE_SETTLE_NS)
    if dut.has_d:
        for pin, level, name in DFF_CLOCK_SCRIPT:
            tl.at(pin, float(level), name)
    else:
        for k in range(4):
            tl.at("CLK", 1.0)
            tl.at("CLK", 0.0, f"fall{k}")
    (w,) = yield [Stimulus(tl.sources(), {"Q": load_pf, "QB": load_pf}, tl.stop_ns())]
    what = f"{dut.name} CLK energy {slew_ns:g} ns"
    found = tl.energies(w, what)
    if dut.has_d:
        _expect_q(w, tl, {"fall !D&!Q": 0, "fall D&!Q": 0, "fall D&Q": 1, "fall !D&Q": 1}, what)
        return {tuple(k.split(" ")): v for k, v in found.items()}
    out = {}
    for k in range(1, 4):    # the first falling edge follows an edge from an unknown state
        t0, _ = tl.window([i for i, e in enumerate(tl.events) if e[3] == f"fall{k}"][0])
        out.setdefault(("fall", "Q" if w.level("Q", t0) > 0.5 else "!Q"), found[f"fall{k}"])
    return out


def d_energy(dut: Dut, pvt: Pvt, slew_ns: float, load_pf: float):
    """A search: energy of D transitions that are not captured, by direction and CLK level: {('rise'|'fall',
    'CLK'|'!CLK'): pJ}, each the mean over Q = 0 and Q = 1 (D pulses away from Q's value and back)."""
    tl = Timeline(pvt.vdd_v, {"CLK": 0.0, "D": 0.0}, {"CLK": FAST_SLEW_NS, "D": slew_ns}, STATE_SETTLE_NS)
    for q in (0, 1):
        other = 1 - q
        d_name = lambda level: "rise" if level == 1 else "fall"
        tl.at("D", float(q))
        tl.at("CLK", 1.0)                         # captures q
        tl.at("D", float(other), f"{d_name(other)} CLK {q}")
        tl.at("D", float(q), f"{d_name(q)} CLK {q}")
        tl.at("CLK", 0.0)
        tl.at("D", float(other), f"{d_name(other)} !CLK {q}")
        tl.at("D", float(q), f"{d_name(q)} !CLK {q}")
    tl.at("CLK", 1.0)
    (w,) = yield [Stimulus(tl.sources(), {"Q": load_pf, "QB": load_pf}, tl.stop_ns())]
    what = f"{dut.name} D energy {slew_ns:g} ns"
    found = tl.energies(w, what)
    _expect_q(w, tl, {"rise CLK 0": 0, "rise !CLK 0": 0, "fall CLK 1": 1, "fall !CLK 1": 1}, what)
    return {(edge, clk): (found[f"{edge} {clk} 0"] + found[f"{edge} {clk} 1"]) / 2
            for edge in ("rise", "fall") for clk in ("CLK", "!CLK")}


def _expect_q(w: Wave, tl: Timeline, want: dict[str, int], what: str) -> None:
    """Q at the end of the named events' windows is what the script meant; else the energies are of
    another state."""
    for k, (_, _, _, name) in enumerate(tl.events):
        if name in want:
            got = w.level("Q", tl.window(k)[1])
            if (got > 0.5) != bool(want[name]):
                raise sim.SimError(f"{what}: Q = {got:.2f} VDD after '{name}', expected {want[name]}")


# ---------------------------------------------------------------- setup / hold

# The criterion of the constraint tables: the D timing at which CLK -> Q has grown by this fraction over its
# value with D far from the edge (and Q still reaches its value). It is the kit's: on its sg13g2_dfrbp_1 the
# kit's tables sit at a 15-20 % push-out, and this bench lands within 3 % of CLK -> Q on them
# (tests/test_liberty_kit.py), where a pass/fail search is 6-13 % optimistic.
PUSHOUT = 0.20
FAR_NS = 2.0               # D this far from the edge: its reference timing
CAPTURED = 0.1             # of VDD: Q this close to the captured value, read after the next falling edge
# How long the clock's phase after a capturing edge lasts decides whether the capture holds: near the boundary
# the edge leaves a node of the flop part-way, and it drifts while the phase lasts (Q at 0.8 VDD and more for
# nanoseconds, then the next edge settles it or takes it back). tspc_dff's hold fall boundary at typ,
# 1.2/1.2 ns slews, against a table taken with CLK falling 2 ns after the edge: 1 ps below it after 2 ns high,
# 20-50 ps above after 10 ns, 50-100 ps after 30 and 100 ns, 120-130 ps after 1 us; a high pulse of the width
# that works with 1 ns low after it fails with 1 us low (2-5 % wider needed). Every constraint holds for clock
# phases up to this long (clocks of 500 kHz and faster at 50 % duty), the leakage's read time; the quiet phase
# costs few time points (the step free up to a 50th of it: at 1.2/1.2 ns, the same boundary and Q within
# 0.001 VDD of runs capped at 0.1 ns, in 500-600 time points instead of 10500). A short phase (the settling
# time) is tried as well (CaptureCase, PulseState): which length is the harder one depends on the entry.
CLK_PHASE_NS = 1000.0
PHASE_TMAX_PS = CLK_PHASE_NS * 1e3 / 50     # the step's cap in runs with a long phase
# Each point's search starts from its neighbours' results (_guess; for the first point of a table, from 0 with
# SEED_STEP_NS), probes STEP_NS either side of the guess, then steps by secant on the logarithm of the
# push-out (_constraint_point) until CLK -> Q is within RESOLUTION_NS of the limit or the bracket is narrower
# than it (where capture fails outright, by halving); at most SEARCH_PROBES probes in each capture case, none
# further than REACH_NS from the edge, else an error.
SEED_STEP_NS = 0.05
STEP_NS = 0.004
RESOLUTION_NS = 0.0005
SEARCH_PROBES = 20
# A constraint keeps this distance from the offset where capture fails outright (searched to RESOLUTION_NS):
# the push-out point can lie within a picosecond of it, and an independent bench's decision another step away.
CLIFF_MARGIN_NS = 0.001
REACH_NS = 2.0             # no constraint lies further than this from the edge
EDGE_DAMPING = 0.5


def _up(x: float, digits: int) -> float:
    """x rounded up to `digits` decimals: a constraint rounded down could lie on the failing side."""
    return math.ceil(round(x * 10 ** digits, 6)) / 10 ** digits


@dataclass(frozen=True)
class CaptureCase:
    """What a capturing edge meets besides D's timing: a hold run's D takes the value to hold in the high phase
    after the priming edge (`early`, as a flop of the same clock drives it) or in the low phase before the
    measured edge; the clock's phase after the measured edge lasts CLK_PHASE_NS or the settling time
    (`short`). Measured on tspc_dff at slow: D settling in the high phase moves hold fall's boundary 10-60 ps
    later than in the low phase, wherever in the high phase it moves."""
    early: bool = True
    short: bool = False


def capture_cases(hold: bool) -> list[CaptureCase]:
    """The case the push-out is searched in first, then every other one the capture must hold in too (setup:
    D holds its old value from the start, so only the phase varies)."""
    if hold:
        return [CaptureCase(early, short) for short in (False, True) for early in (True, False)]
    return [CaptureCase(), CaptureCase(short=True)]


def _capture(dut: Dut, pvt: Pvt, d_slew: float, clk_slew: float, d_rises: bool, hold: bool, offset_ns: float,
             settle_ns: float, case: CaptureCase = CaptureCase()):
    """A search: CLK -> Q (ns) of the measured edge with D's 50 % point offset_ns before it (setup) or after it
    (hold); None when Q does not hold the value the edge should capture through the falling edge after it.
    Setup: Q primed to the old value, D moves to the new one before the edge: Q must become new.
    Hold: Q primed to the new value, D takes the old one (case.early: in the priming edge's high phase) and
    leaves it after the edge: Q must become old. A priming edge that did not set Q is an error."""
    vdd = pvt.vdd_v
    new = 1.0 if d_rises else 0.0
    old = 1.0 - new
    ramp = ramp_ns(clk_slew)
    gap = ramp + settle_ns                       # from one CLK edge's 50 % point to the next
    prime = 0.5 + ramp / 2
    measured = prime + 2 * gap + FAR_NS + ramp_ns(d_slew)
    # CLK stays high for the case's phase after the measured edge's ramp (and after a D edge that follows it),
    # then falls, and Q is read the cell's settling time after that fall: a value that does not survive the
    # clock's next phase was not captured.
    phase = settle_ns if case.short else CLK_PHASE_NS
    fall = measured + ramp + phase + max(0.0, offset_ns if hold else -offset_ns)
    clk = pwl([(prime, 1.0), (prime + gap, 0.0), (measured, 1.0), (fall, 0.0)], 0.0, clk_slew, vdd)
    t_d = measured + offset_ns if hold else measured - offset_ns
    d0 = new if hold else old
    t_old = prime + ramp / 2 + settle_ns / 2 if case.early else prime + gap + ramp / 2 + 0.5
    events = [(t_old, old), (t_d, new)] if hold else [(t_d, new)]
    want = old if hold else new
    stop = fall + ramp / 2 + settle_ns
    (w,) = yield [Stimulus({"CLK": clk, "D": pwl(events, d0, d_slew, vdd)}, {"Q": 0.001, "QB": 0.001}, stop,
                           tmax_ps=PHASE_TMAX_PS)]
    primed = w.level("Q", measured - ramp / 2)
    if abs(primed - d0) > CAPTURED:
        raise sim.SimError(f"{dut.name} capture bench: Q = {primed:.2f} VDD before the measured edge, expected {d0:g}")
    if abs(w.level("Q", stop) - want) > CAPTURED:
        return None
    t_q = [t for t in w.crossings("Q", 0.5, want == 1.0, measured - ramp) if t < fall]
    return t_q[-1] - measured if t_q else None


def _captured_at(probes: dict, x: float) -> bool | None:
    """Does the capture hold at offset x, by these probes: x's own, or a capture at a smaller offset (it only
    gets easier with more offset); None where they do not tell."""
    if x in probes:
        return probes[x] is not None
    below = [y for y in probes if y < x]
    return True if below and probes[max(below)] is not None else None


def _constraint_point(dut, pvt, d_slew, clk_slew, d_rises, hold, ref_ns, pushout, guess_ns, step_ns, settle_ns, what):
    """A search: the offset at which CLK -> Q has grown by `pushout` over ref_ns (more offset passes), in the
    first of capture_cases. Near the boundary the push-out grows about exponentially as D comes closer to the
    edge, so every step is a secant on its logarithm, where the curve is almost straight: inside the bracket
    once there is one, else through the two probes nearest the boundary (where capture fails, the step doubles
    instead). The result is never closer than CLIFF_MARGIN_NS to an offset at which the capture fails outright
    in any of the cases: where the push-out point lies nearer (or a case's boundary lies above it), the
    constraint is that boundary (searched to RESOLUTION_NS) plus the margin."""
    limit = ref_ns * (1 + pushout)
    cases = capture_cases(hold)
    in_case = {c: Probes(lambda x, c=c: _capture(dut, pvt, d_slew, clk_slew, d_rises, hold, x, settle_ns, c),
                         SEARCH_PROBES, f"{what} {c}") for c in cases}
    found = in_case[cases[0]]

    def probe(offsets, probes=found):
        if any(abs(x) > REACH_NS for x in offsets):
            raise sim.SimError(f"{what}: no boundary found within {REACH_NS} ns of the edge")
        yield from probes.at(offsets)

    passes = lambda x: found[x] is not None and found[x] <= limit
    log_pushout = lambda x: np.log(max(found[x] - ref_ns, 1e-4 * ref_ns))
    target = np.log(limit - ref_ns)

    def secant(a: float, b: float) -> float | None:
        ya, yb = log_pushout(a), log_pushout(b)
        return None if abs(ya - yb) < 1e-9 else a + (b - a) * (ya - target) / (ya - yb)

    yield from probe([round(guess_ns - step_ns, 6), round(guess_ns + step_ns, 6)])
    while True:
        good = [x for x in found if passes(x)]
        bad = [x for x in found if not passes(x) and (not good or x < min(good))]
        if good and bad:                 # bracketed: lo fails, hi passes
            lo, hi = max(bad), min(good)
            if hi - lo <= RESOLUTION_NS:
                value = _up(hi, 5)
                break
            x = (lo + hi) / 2 if found[lo] is None else secant(lo, hi)
            x = min(max(x, lo + RESOLUTION_NS / 2), hi - RESOLUTION_NS / 2)
        else:                            # all pass: the boundary is below them; all fail: above
            near = sorted(good)[:2] if good else sorted(bad)[-2:]
            edge = near[0] if good else near[-1]
            x = secant(*near) if all(found[n] is not None for n in near) else None
            step_ns *= 2
            if x is None or abs(x - edge) > step_ns or (x >= edge if good else x <= edge):
                x = edge - step_ns if good else edge + step_ns
        x = round(x, 6)
        yield from probe([x])
        if found[x] is not None and abs(found[x] - limit) <= RESOLUTION_NS:
            value = _up(x, 5)
            break

    def everywhere(x: float):
        """A search: does the capture hold at x in every case? The searched case first; where it holds, each
        other case not yet told, side by side."""
        if _captured_at(found, x) is None:
            yield from probe([x])
        if not _captured_at(found, x):
            return False
        unknown = [p for p in in_case.values() if _captured_at(p, x) is None]
        yield from together([probe([x], p) for p in unknown])
        return all(_captured_at(p, x) for p in in_case.values())

    lo, hi, step = round(value - CLIFF_MARGIN_NS, 6), value, CLIFF_MARGIN_NS
    if (yield from everywhere(lo)):
        return value
    while not (yield from everywhere(hi)):   # another case's boundary lies above the push-out point
        lo, hi, step = hi, round(hi + step, 6), 2 * step
    while hi - lo > RESOLUTION_NS:
        mid = round((lo + hi) / 2, 6)
        lo, hi = (lo, mid) if (yield from everywhere(mid)) else (mid, hi)
    return _up(hi + CLIFF_MARGIN_NS, 5)


def _guess(found: dict, i: int, j: int, slews) -> tuple[float, float] | None:
    """(guess, step) for point (i, j) from the points found before it: the plane through three neighbours,
    else the line through two along the table (step STEP_NS); else one neighbour, with a wider step."""
    f = found.get
    if f((i - 1, j)) is not None and f((i, j - 1)) is not None and f((i - 1, j - 1)) is not None:
        return f((i - 1, j)) + f((i, j - 1)) - f((i - 1, j - 1)), STEP_NS
    axis = 0 if i > 0 else 1
    line = [(i - 1, j), (i - 2, j)] if axis == 0 else [(i, j - 1), (i, j - 2)]
    if f(line[0]) is None:
        return None
    if f(line[1]) is None:
        return f(line[0]), SEED_STEP_NS / 2
    s = [slews[(i, j)[axis]], slews[line[0][axis]], slews[line[1][axis]]]
    # along the table's edges the values bend towards the slow slews: half the straight line's step
    return f(line[0]) + EDGE_DAMPING * (f(line[0]) - f(line[1])) * (s[0] - s[1]) / (s[1] - s[2]), STEP_NS


def constraint_table(dut: Dut, pvt: Pvt, slews: tuple, d_rises: bool, hold: bool, settle_ns: float,
                     pushout: float = PUSHOUT):
    """A search: the setup (ns before the edge) or hold (ns after it) table [d slew][clk slew] by the push-out
    criterion, 50 % points. The references (D FAR_NS from the edge, where its slew does not matter) come
    first, one per CLK slew; then the points in waves of i + j, each started from the waves before."""
    kind = "hold" if hold else "setup"
    refs = yield from together([_capture(dut, pvt, FAST_SLEW_NS, cs, d_rises, hold, FAR_NS, settle_ns) for cs in slews])
    if None in refs:
        raise sim.SimError(f"{dut.name} {kind}: no capture even with D {FAR_NS} ns from the edge")
    n, found = len(slews), {}
    for wave in range(2 * n - 1):
        points = [(i, wave - i) for i in range(n) if 0 <= wave - i < n]
        searches = []
        for i, j in points:
            guess, step = _guess(found, i, j, slews) or (0.0, SEED_STEP_NS)
            what = f"{dut.name} {kind} D {'rise' if d_rises else 'fall'} {slews[i]:g}/{slews[j]:g} ns"
            searches.append(_constraint_point(dut, pvt, slews[i], slews[j], d_rises, hold, refs[j], pushout,
                                              guess, step, settle_ns, what))
        found.update(zip(points, (yield from together(searches))))
    return [[found[(i, j)] for j in range(n)] for i in range(n)]


def constraints(dut: Dut, pvt: Pvt, points: list[tuple[float, float, bool, bool]], work: Path,
                pushout: float = PUSHOUT, jobs: int = 8) -> dict:
    """{(d_slew, clk_slew, d_rises, hold): (constraint, reference CLK -> Q)} of single points, searched side
    by side from the seed step (no neighbours), after the cell's settling is measured."""
    settle = drive(dut, pvt, work, {"settle": settling(dut, pvt, (0.001, 0.002))}, jobs)["settle"]
    s = settle.at(0.001)

    def point(d_slew, clk_slew, d_rises, hold):
        ref = yield from _capture(dut, pvt, FAST_SLEW_NS, clk_slew, d_rises, hold, FAR_NS, s)
        if ref is None:
            raise sim.SimError(f"{dut.name}: no capture even with D {FAR_NS} ns from the edge")
        value = yield from _constraint_point(dut, pvt, d_slew, clk_slew, d_rises, hold, ref, pushout, 0.0,
                                             SEED_STEP_NS, s, f"{dut.name} {d_slew:g}/{clk_slew:g} ns")
        return value, ref
    return drive(dut, pvt, work, {p: point(*p) for p in points}, jobs)


# ---------------------------------------------------------------- toggling: min_period, slew reach, lowest rate

SWING_FLOOR = 0.6          # of VDD: a row cell's output crosses both the 20 % and the 80 % level


def as_divider(dut: Dut) -> Dut:
    """tspc_dff with QB wired to D at its pins; a divider as it is."""
    if not dut.has_d:
        return dut
    ports = [p for p in dut.ports if p != "D"]
    name = f"{dut.name}_div"
    netlist = dut.netlist + (f".subckt {name} {' '.join(ports)}\nXf "
                             f"{' '.join('QB' if p == 'D' else p for p in dut.ports)} {dut.subckt}\n.ends\n")
    return Dut.of_subckt(name, netlist, extractor=dut.extractor)


def divider_wave(dut: Dut, pvt: Pvt, freq_hz: float, work: Path, tag: str, load_pf: float = 0.002,
                 max_step_ns: float | None = None, settle: int = division.SETTLE_CYCLES,
                 count: int = division.COUNT_CYCLES, slew_ns: float | None = None) -> Wave:
    """settle + count + 1 cycles of a clock with edges of min(5 % T, 20 ps) (or a 20-80 % slew_ns)."""
    period_ns = 1e9 / freq_hz
    edge_ns = ramp_ns(slew_ns) if slew_ns else min(0.05 * period_ns, 0.02)
    vdd = pvt.vdd_v
    clock = f"PULSE(0 {vdd} {period_ns / 2}n {edge_ns}n {edge_ns}n {period_ns / 2 - edge_ns}n {period_ns}n)"
    cycles = settle + count + 1
    return run(as_divider(dut), pvt, tag, {"CLK": clock}, {"Q": load_pf}, cycles * period_ns, work,
               max_step_ps=(max_step_ns * 1e3 if max_step_ns else period_ns * 1e3 / 200))


def divides(w: Wave, freq_hz: float, count: int = division.COUNT_CYCLES) -> division.Verdict:
    """knip.division's verdict on Q - VDD/2 over the last `count` clock periods."""
    return division.judge(w.t, w.v["Q"] - w.vdd / 2, freq_hz, floor_v=SWING_FLOOR * w.vdd, count_cycles=count)


def toggles(dut: Dut, pvt: Pvt, freq_hz: float, work: Path, tag: str, max_step_ns: float | None = None,
            settle: int = division.SETTLE_CYCLES, count: int = division.COUNT_CYCLES,
            slew_ns: float | None = None) -> bool:
    w = divider_wave(dut, pvt, freq_hz, work, tag, max_step_ns=max_step_ns, settle=settle, count=count,
                     slew_ns=slew_ns)
    return bool(divides(w, freq_hz, count))


def energy_per_output_cycle_pj(dut: Dut, pvt: Pvt, freq_hz: float, work: Path,
                               max_step_ns: float | None = None) -> float:
    """Supply energy over the counted clock cycles (2 fF on Q) per output cycle; the run must divide."""
    tag = f"energy_{pvt.lib_name}_{freq_hz / 1e9:g}GHz" + (f"_{max_step_ns:g}ns" if max_step_ns else "")
    w = divider_wave(dut, pvt, freq_hz, work, tag, max_step_ns=max_step_ns)
    verdict = divides(w, freq_hz)
    if not verdict:
        raise sim.SimError(f"{dut.name} does not divide at {freq_hz / 1e9} GHz ({verdict.reason}: {verdict.detail}); "
                           "no energy figure")
    period_ns = 1e9 / freq_hz
    end_ns = (division.SETTLE_CYCLES + division.COUNT_CYCLES + 1) * period_ns
    return w.integral_pj(w.i_vdd, end_ns - division.COUNT_CYCLES * period_ns, end_ns) / (division.COUNT_CYCLES / 2)


def fmax_hz(dut: Dut, pvt: Pvt, work: Path, lo_hz: float = 0.5e9, hi_hz: float = 16e9, rounds: int = 4,
            probes: int = 3) -> float:
    """Highest toggling frequency: each round tries `probes` frequencies between lo and hi (evenly on
    a log scale, in parallel) and keeps the bracket around the last passing one; resolution
    (hi/lo)^(1/(probes+1)^rounds), 1.4 % with the defaults."""
    tag = f"fmax_{pvt.lib_name}"
    if not toggles(dut, pvt, lo_hz, work, f"{tag}_lo"):
        raise sim.SimError(f"{dut.name} does not divide even at {lo_hz / 1e9} GHz ({pvt.lib_name})")
    with cf.ThreadPoolExecutor(max_workers=probes) as pool:
        for r in range(rounds):
            ratio = (hi_hz / lo_hz) ** (1 / (probes + 1))
            freqs = [lo_hz * ratio ** (k + 1) for k in range(probes)]
            passed = list(pool.map(lambda kf: toggles(dut, pvt, kf[1], work, f"{tag}_{r}_{kf[0]}"), enumerate(freqs)))
            # the highest frequency below the first failure: the pass region is contiguous from lo up
            first_fail = passed.index(False) if False in passed else probes
            lo_hz, hi_hz = ([lo_hz] + freqs)[first_fail], (freqs + [hi_hz])[first_fail]
    return lo_hz


SLEW_REACH_HZ = 100e6      # the clock rate at which a CLK slew is tried: every slew tried fits its period


def toggles_at_slew(dut: Dut, pvt: Pvt, slew_ns: float, work: Path) -> bool:
    """Does the cell, as a divider, still toggle with CLK edges of this 20-80 % slew?"""
    return toggles(dut, pvt, SLEW_REACH_HZ, work, f"reach_{pvt.lib_name}_{slew_ns:g}", slew_ns=slew_ns)


# The lowest-rate search stops at 10 kHz, and follows the floating nodes' leakage droop in steps of at most
# 10 ns: with ngspice's own step (T/200, microseconds) the extracted tspc_div2 at 125 C ran into "timestep
# too small" on Q while S3 drooped through mid-rail. Its runs count fewer periods: a node that leaks away
# does so within one period of a slow clock, and each period there costs thousands of steps.
FMIN_FLOOR_HZ = 10e3
FMIN_MAX_STEP_NS = 10.0
FMIN_SETTLE_CYCLES, FMIN_COUNT_CYCLES = 2, 4


def slow_toggles(dut: Dut, pvt: Pvt, freq_hz: float, work: Path, tag: str) -> bool:
    """Does the divider still toggle at a low rate (the lowest-rate runs)?"""
    return toggles(dut, pvt, freq_hz, work, tag, max_step_ns=FMIN_MAX_STEP_NS, settle=FMIN_SETTLE_CYCLES,
                   count=FMIN_COUNT_CYCLES)


def fmin_hz(dut: Dut, pvt: Pvt, work: Path, lo_hz: float = FMIN_FLOOR_HZ, hi_hz: float = 1e6,
            resolution: float = 0.05) -> float:
    """Lowest toggling frequency of a divider (a dynamic one loses its floating nodes to leakage while the
    clock is slow): hi_hz must toggle; lo_hz is returned when even it toggles (the divider goes lower).
    Log bisection to `resolution`."""
    tag = f"fmin_{pvt.lib_name}"
    ok = lambda f: slow_toggles(dut, pvt, f, work, f"{tag}_{f:.0f}")
    if not ok(hi_hz):
        raise sim.SimError(f"{dut.name} does not divide at {hi_hz / 1e6:g} MHz ({pvt.lib_name})")
    if ok(lo_hz):
        return lo_hz
    good, bad = hi_hz, lo_hz
    while good / bad > 1 + resolution:
        mid = (good * bad) ** 0.5
        good, bad = (mid, bad) if ok(mid) else (good, mid)
    return good


# ---------------------------------------------------------------- min pulse width

# The narrowest CLK pulse that still works, to MPW_RESOLUTION_NS: the ramp first, then a bracket around a
# guess (the ramp + MPW_SEED_NS; towards the kink, from the point before), widened x2 until it brackets,
# then halving; at most MPW_PROBES probes, else an error.
MPW_RESOLUTION_NS = 0.00025   # 0.25 ps: a 40 ps pulse to well under 1 %
MPW_SEED_NS = 0.025
MPW_STEP_NS = 0.001
MPW_PROBES = 16
KINK_STEPS = 4


@dataclass(frozen=True)
class PulseState:
    """What a pulse meets: `cycles` full clock cycles before it (a divider toggles on each, so one and two
    meet opposite states); tspc_dff's D at q, which those cycles capture, then at d over the pulse; and the
    phase after the pulse's capturing edge, CLK_PHASE_NS long or the cell's settling time (`short`): a node
    the edge left part-way resolves in it, and which length is the harder one depends on the pulse (measured
    at typ: a high pulse needs 2-5 % more width before a long low phase, a low pulse up to 3 % more before a
    short high phase)."""
    cycles: int
    q: int = 0
    d: int = 0
    short: bool = False


def pulse_states(dut: Dut) -> list[PulseState]:
    """Every state a CLK pulse can meet: tspc_dff capturing 1 over Q = 0, 0 over Q = 1, and holding either;
    a divider toggling from Q = 0 and from Q = 1; each before a long and a short phase."""
    if dut.has_d:   # the captures first: they are the widest, and the holds then cost a probe each
        return [PulseState(1, q, d, short) for q, d in ((0, 1), (1, 0), (0, 0), (1, 1)) for short in (False, True)]
    return [PulseState(cycles, short=short) for cycles in (1, 2) for short in (False, True)]


def _pulse_works(dut: Dut, pvt: Pvt, slew_ns: float, width_ns: float, high: bool, settle_ns: float,
                 state: PulseState):
    """A search: does a CLK pulse of width_ns (50 % to 50 %), high or low, between long phases work in this
    state? The rising edge it holds (a high pulse's own, or the one that ends a low pulse) must give Q its
    next value (tspc_dff: D; a divider: not Q), and Q must still hold it after the phase that follows (the
    state's: a high pulse's low phase; a low pulse's high phase, its fall and a settling time): a pulse a
    little too narrow leaves a node part-way, and it drifts back. Every full cycle before must have done
    what it should, else the bench is wrong: an error."""
    vdd, step = pvt.vdd_v, ramp_ns(slew_ns) + settle_ns
    t = 1.0 + ramp_ns(slew_ns)
    clk = []
    for _ in range(state.cycles):
        clk += [(t, 1.0), (t + step, 0.0)]
        t += 2 * step
    after = settle_ns if state.short else CLK_PHASE_NS
    if high:    # the pulse: its rise, its fall width_ns later, the low phase after
        clk += [(t, 1.0), (t + width_ns, 0.0)]
        t_d, stop = t - step / 2, t + width_ns + ramp_ns(slew_ns) / 2 + after
    else:       # a full high phase, the low pulse, the high phase its rise begins, a fall
        fall = t + step + width_ns + ramp_ns(slew_ns) + after
        clk += [(t, 1.0), (t + step, 0.0), (t + step + width_ns, 1.0), (fall, 0.0)]
        t_d, stop = t + step / 2, fall + step
    sources = {"CLK": pwl(clk, 0.0, slew_ns, vdd)}
    if dut.has_d:
        sources["D"] = pwl([(t_d, float(state.d))] if state.d != state.q else [], float(state.q), FAST_SLEW_NS, vdd)
    (w,) = yield [Stimulus(sources, {"Q": 0.001, "QB": 0.001}, stop, tmax_ps=PHASE_TMAX_PS)]
    rises = [t50 for t50, level in clk if level == 1.0]
    before = [w.level("Q", t50 - ramp_ns(slew_ns) / 2) for t50 in rises]
    if dut.has_d:
        if abs(before[-1] - state.q) > CAPTURED:
            raise sim.SimError(f"{dut.name} pulse bench: Q = {before[-1]:.2f} VDD before the pulse, expected {state.q}")
        return abs(w.level("Q", stop) - state.d) <= CAPTURED
    if any(abs(b - a) < 1 - 2 * CAPTURED for a, b in zip(before, before[1:])):
        raise sim.SimError(f"{dut.name} pulse bench: a full clock cycle did not toggle Q ({before})")
    return abs(w.level("Q", stop) - (1 - round(before[-1]))) <= CAPTURED


def min_pulse_width(dut: Dut, pvt: Pvt, slew_ns: float, high: bool, settle_ns: float, state: PulseState,
                    guess: tuple[float, float] | None = None):
    """A search: the narrowest CLK pulse (high or low, 50 % to 50 %) that reaches the rail and still works in
    `state`: never below the ramp (slew / 0.6), as the kit's tables (a narrower "pulse" is a triangle that
    need not cross the far rail's half, and a dynamic flop may still toggle on one). The ramp is tried first,
    then (guess, step) (default: the ramp + MPW_SEED_NS) brackets the boundary, widened x2 until it does."""
    ramp = round(ramp_ns(slew_ns), 6)
    ok = Probes(lambda x: _pulse_works(dut, pvt, slew_ns, x, high, settle_ns, state), MPW_PROBES,
                f"{dut.name} min pulse {'high' if high else 'low'} at {slew_ns:g} ns, {state}")
    works = ok.at

    yield from works([ramp])
    if ok[ramp]:
        return _up(ramp, 4)
    centre, step = guess or (ramp + MPW_SEED_NS, MPW_SEED_NS)
    yield from works(sorted({round(x, 6) for x in (centre - step, centre + step) if x > ramp}))
    while not any(ok.values()):          # widen upwards until a pulse works
        step *= 2
        yield from works([round(max(ok) + step, 6)])
    hi = min(x for x, good in ok.items() if good)
    lo = max(x for x, good in ok.items() if not good and x < hi)
    while hi - lo > MPW_RESOLUTION_NS:
        mid = round((lo + hi) / 2, 6)
        yield from works([mid])
        hi, lo = (mid, lo) if ok[mid] else (hi, mid)
    return _up(hi, 4)


def worst_pulse_width(dut: Dut, pvt: Pvt, slew_ns: float, high: bool, settle_ns: float,
                      guess: tuple[float, float] | None = None):
    """A search: the widest, over every state the cell can be in (pulse_states), of the narrowest pulse that
    works there: a min_pulse_width holds for every state, so it is the worst state's. The first state is
    searched; each next one is tried at the widest so far and searched only where that fails: a state
    narrower than the widest needs no more than that probe."""
    states = pulse_states(dut)
    widest = yield from min_pulse_width(dut, pvt, slew_ns, high, settle_ns, states[0], guess)
    for state in states[1:]:
        if not (yield from _pulse_works(dut, pvt, slew_ns, widest, high, settle_ns, state)):
            widest = yield from min_pulse_width(dut, pvt, slew_ns, high, settle_ns, state,
                                                (widest + MPW_STEP_NS, MPW_STEP_NS))
    return widest


def min_pulse_table(dut: Dut, pvt: Pvt, slews_ns: tuple[float, ...], high: bool, settle_ns: float):
    """A search: (slew, width) of worst_pulse_width at every slew, and at the slews towards the kink where the
    width stops being the flop's own and becomes the ramp's (each next slew's ramp is the last width, until
    the ramp wins): a table needs points there to hold between them. Towards the kink the width's excess over
    its ramp about halves from point to point: each search starts there."""
    s = slews_ns[0]
    found = {s: (yield from worst_pulse_width(dut, pvt, s, high, settle_ns))}
    for _ in range(KINK_STEPS):
        nxt = round(found[s] * SLEW_SPAN, 4)
        if not s < nxt < slews_ns[1]:
            break
        excess = found[s] - ramp_ns(s)
        found[nxt] = yield from worst_pulse_width(dut, pvt, nxt, high, settle_ns,
                                                  (ramp_ns(nxt) + excess / 2, max(MPW_STEP_NS, excess / 8)))
        if found[nxt] <= ramp_ns(nxt) + MPW_RESOLUTION_NS:
            break
        s = nxt
    for s in slews_ns[1:]:
        found[s] = yield from worst_pulse_width(dut, pvt, s, high, settle_ns)
    return sorted(found.items())


# ---------------------------------------------------------------- pin capacitance and leakage

def pin_cap_pf(dut: Dut, pvt: Pvt, pin: str, slew_ns: float, settle_ns: float):
    """A search: charge drawn from the pin's source over a rising and a falling ramp (the other inputs low),
    / VDD, averaged."""
    t_r, t_f = 1.0, 1.0 + ramp_ns(slew_ns) + settle_ns
    sources = {p: dc(0.0) for p in ("CLK", "D") if p in dut.ports}
    sources[pin] = pwl([(t_r, 1.0), (t_f, 0.0)], 0.0, slew_ns, pvt.vdd_v)
    (w,) = yield [Stimulus(sources, {}, t_f + ramp_ns(slew_ns) + settle_ns, currents=(pin,))]
    half = ramp_ns(slew_ns) / 2
    charge = lambda t_ns: abs(w.integral_pj(w.i[pin], t_ns - half - 0.2, t_ns + half + 0.2)) / w.vdd
    return round((charge(t_r) + charge(t_f)) / 2 / pvt.vdd_v, 7)


# A dynamic cell's supply current after its last edge falls as the switched nodes settle and then creeps
# up again as its floating nodes drift: read in between, at LEAK_READ_NS, a time at which every state still
# holds at every corner (the lowest toggle rates of the datasheets allow half periods of 16 us and more).
# How long each state holds after that is watched up to LEAK_WATCH_NS (leakage_hold_ns: the datasheets).
LEAK_READ_NS = 1000.0
LEAK_AVERAGE_NS = 100.0
LEAK_WATCH_NS = 10000.0
DRIFT_LIMIT = 2.0          # a state's leakage holds while its power stays below this many times its reading


def leakage_states(dut: Dut) -> list[dict[str, int]]:
    """Every state of the cell's pins, as the kit's leakage_power groups list them."""
    pins = ["CLK", "D", "Q"] if dut.has_d else ["CLK", "Q"]
    return [dict(zip(pins, bits)) for bits in np.ndindex(*(2,) * len(pins))]


def _state_runs(dut: Dut, pvt: Pvt, state: dict[str, int], settle_ns: float, after_ns: float, tmax_share: int):
    """(stimulus, time of the last input edge) of the runs that may leave the cell in `state`, going on after_ns
    after that edge (step at most a tmax_share-th of the run). tspc_dff: one edge captures D = Q, CLK stays at
    its level, D then moves to its state value. A divider: one rising edge or two (it toggles from an unknown
    start), whichever gives Q."""
    vdd = pvt.vdd_v
    for rises in ([1] if dut.has_d else [1, 2]):
        clk = []
        for k in range(rises):
            clk += [(1.0 + 2 * k * settle_ns, 1.0), (1.0 + (2 * k + 1) * settle_ns, 0.0)]
        if state["CLK"]:
            clk.pop()
        sources = {"CLK": pwl(clk, 0.0, FAST_SLEW_NS, vdd)}
        last = clk[-1][0]
        if dut.has_d:
            moves = state["D"] != state["Q"]
            if moves:
                last += settle_ns
            sources["D"] = pwl([(last, float(state["D"]))] if moves else [], float(state["Q"]), FAST_SLEW_NS, vdd)
        stop = last + after_ns
        yield Stimulus(sources, {"Q": 0.001, "QB": 0.001}, stop, tmax_ps=stop * 1e3 / tmax_share), last


def _in_state(dut: Dut, pvt: Pvt, state: dict[str, int], settle_ns: float, after_ns: float, tmax_share: int,
              held_at_ns: float):
    """A search: (wave, time of the last edge) of the first run whose Q is the state's held_at_ns after the last
    edge; an error if none is."""
    for stimulus, last in _state_runs(dut, pvt, state, settle_ns, after_ns, tmax_share):
        (w,) = yield [stimulus]
        if (w.level("Q", last + held_at_ns) > 0.5) == bool(state["Q"]):
            return w, last
    raise sim.SimError(f"{dut.name}: could not hold {state} for {held_at_ns} ns in the leakage bench")


def leakage_pw(dut: Dut, pvt: Pvt, state: dict[str, int], settle_ns: float, read_ns: float = LEAK_READ_NS):
    """A search: mean supply power over LEAK_AVERAGE_NS ending read_ns after the last input edge, in `state`."""
    w, last = yield from _in_state(dut, pvt, state, settle_ns, read_ns, 2000, read_ns)
    return round(w.mean_power_pw(last + read_ns - LEAK_AVERAGE_NS, last + read_ns), 3)


def leakage_hold_ns(dut: Dut, pvt: Pvt, state: dict[str, int], settle_ns: float):
    """A search: how long after its last edge the state's leakage holds: until the first LEAK_AVERAGE_NS window
    after LEAK_READ_NS whose mean power exceeds DRIFT_LIMIT times the reading at LEAK_READ_NS ends, or Q
    crosses mid-rail away from its value, whichever comes first; None when neither happens within
    LEAK_WATCH_NS."""
    w, last = yield from _in_state(dut, pvt, state, settle_ns, LEAK_WATCH_NS, 4000, LEAK_READ_NS)
    read = w.mean_power_pw(last + LEAK_READ_NS - LEAK_AVERAGE_NS, last + LEAK_READ_NS)
    ends = last + np.arange(LEAK_READ_NS + LEAK_AVERAGE_NS, LEAK_WATCH_NS + LEAK_AVERAGE_NS / 2, LEAK_AVERAGE_NS)
    over = [t for t in ends if w.mean_power_pw(t - LEAK_AVERAGE_NS, t) > DRIFT_LIMIT * read]
    lost = w.crossings("Q", 0.5, not state["Q"], last + LEAK_READ_NS)
    times = over[:1] + lost[:1]
    return round(min(times) - last, 1) if times else None


def shortest_hold(holds: dict[str, float | None]) -> tuple[float | None, str | None]:
    """(time, state) of the state whose leakage holds the shortest (None: every state holds to the watch's
    end)."""
    timed = {k: v for k, v in holds.items() if v is not None}
    if not timed:
        return None, None
    state = min(timed, key=timed.get)
    return timed[state], state
