"""Liberty for the TSPC row cells from our own ngspice runs on their Magic R+C netlists.

Why our own benches: lctime is not served by the package registry we reach, and charlib 1.0.0
needs a forked PySpice that is only published as a git repository; charlib also writes neither
internal/leakage power nor min_period. The benches below use knip.sim (kit .spiceinit, corner
sections, every failure an error) and read waveforms with numpy.

Conventions are the kit library's: ns, pF, V, uA, pW, energy in pJ (1 V x 1 pF); slews are 20-80 %,
delays 50 %-50 %. A ramp given a 20-80 % slew s runs rail to rail in s / 0.6.

What each table is:
* CLK->Q, CLK->QB delay and transition: one transient per (CLK slew, load); the measured pin carries
  the load, the other output the smallest load.
* internal_power of Q (related CLK): supply energy in the CLK-high half period in which Q switches,
  minus the energy that charges a rising output's load (C V^2), minus (tspc_dff) the same half
  period's energy when Q holds; that clock-only energy is CLK's own internal_power.
* setup/hold (tspc_dff): bisection of the D edge against the CLK edge until D is no longer captured.
* min_period: the shortest period at which the cell toggles as a divide-by-2 (tspc_div2 as it is,
  tspc_dff with QB wired to D at the pins).
* leakage: supply current with CLK low for a while, Q low and Q high, averaged.
"""
from __future__ import annotations

import concurrent.futures as cf
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import division, extract, layout, sim, spec
from .catalog import entry
from .kit import BUILD
from .netlist import subckt_ports

SLEWS_NS = (0.02, 0.12, 0.4)
LOADS_PF = (0.001, 0.006, 0.025)
SLEW_SPAN = 0.6            # 20-80 % of a linear ramp
PERIOD_NS = 2.0            # of the characterisation clock; long enough for the slowest ramp
BISECT_NS = 0.008          # resolution of setup/hold
CONSTRAINT_SLEWS_NS = (SLEWS_NS[0], SLEWS_NS[-1])   # 2x2 setup/hold tables: the bisections dominate the run time


@dataclass(frozen=True)
class Pvt:
    lib_name: str
    corner: sim.Corner

    @property
    def vdd_v(self) -> float:
        return round(1.2 * self.corner.vdd_scale, 4)


def pvt(corner: str) -> Pvt:
    """A corner of the spec with its Liberty name ([corners.<corner>].liberty)."""
    return Pvt(spec.corner_table(corner)["liberty"], sim.corner(corner))


TYP = pvt("typ")
SLOW = pvt("slow")


@dataclass(frozen=True)
class Dut:
    name: str
    netlist: str              # extracted subcircuit text
    ports: tuple

    @property
    def has_d(self) -> bool:
        return "D" in self.ports


def extracted(name: str, out_dir: Path | None = None) -> Dut:
    """Magic R+C netlist of a cell, the project's extractor of record for row cells."""
    e = entry(name)
    layout.write_gds(e.build(), e.gds)
    rc = extract.magic(e.gds, name, out_dir or BUILD / "liberty" / name / "magic")["rc"]
    text = rc.read_text()
    return Dut(name, text, tuple(subckt_ports(text, name)))


# ---------------------------------------------------------------- stimulus and waveforms

def _pwl(events: list[tuple[float, float]], v0: float, slew_ns: float, vdd: float) -> str:
    """PWL source text: start at v0, then at each (t50_ns, level) a ramp whose 50 % point is t50."""
    ramp = slew_ns / SLEW_SPAN
    pts, level = [(0.0, v0)], v0
    for t50, new in events:
        pts += [(t50 - ramp / 2, level), (t50 + ramp / 2, new)]
        level = new
    return "PWL(" + " ".join(f"{t:.5f}n {v * vdd:.4f}" for t, v in pts) + ")"


@dataclass
class Wave:
    t: np.ndarray
    v: dict
    i_vdd: np.ndarray
    vdd: float
    i: dict            # pin -> current of its source

    def crossings(self, node: str, frac: float, rising: bool, after_ns: float) -> list[float]:
        y, t = self.v[node] - frac * self.vdd, self.t
        s = np.sign(y)
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
        out = [t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx]
        return [x * 1e9 for x in out if x * 1e9 >= after_ns]

    def energy_pj(self, t0_ns: float, t1_ns: float) -> float:
        m = (self.t >= t0_ns * 1e-9) & (self.t <= t1_ns * 1e-9)
        return float(np.trapezoid(-self.i_vdd[m], self.t[m]) * self.vdd * 1e12)

    def level(self, node: str, at_ns: float) -> float:
        return float(np.interp(at_ns * 1e-9, self.t, self.v[node])) / self.vdd


def _run(dut: Dut, pvt: Pvt, tag: str, sources: dict[str, str], loads: dict[str, float], stop_ns: float,
         work: Path, step_ps: float = 5.0, currents: tuple[str, ...] = (), max_step_ns: float | None = None) -> Wave:
    """One transient of the cell with the given pin sources and loads; `currents` names pins whose
    source current is recorded too (Wave.i); `max_step_ns` caps ngspice's internal step."""
    vdd = pvt.vdd_v
    nodes = {p: p.lower() for p in dut.ports}
    nodes.update(VDD="vdd", VSS="0")
    lines = [f"Vvdd vdd 0 {vdd}"]
    for pin, text in sources.items():
        lines.append(f"V{pin.lower()} {nodes[pin]} 0 {text}")
    for pin, c_pf in loads.items():
        lines.append(f"C{pin.lower()} {nodes[pin]} 0 {c_pf}p")
    lines.append(f"Xdut {' '.join(nodes[p] for p in dut.ports)} {dut.name}")
    probes = (["v(clk)"] + [f"v({nodes[p]})" for p in ("Q", "QB", "D") if p in dut.ports] + ["i(vvdd)"]
              + [f"i(v{p.lower()})" for p in currents])
    d = work / tag
    cap = f" 0 {max_step_ns:g}n" if max_step_ns else ""
    control = f"tran {step_ps:g}p {stop_ns}n{cap}\nwrdata {tag}.dat {' '.join(probes)}"
    sim.run(sim.deck(f"{dut.name} {tag}", pvt.corner, "\n".join(lines), includes=[dut.netlist], control=control),
            d, tag)
    data = sim.read_wrdata(d / f"{tag}.dat")
    v = {p: data[f"v({nodes[p]})"] for p in ("CLK", "Q", "QB", "D") if p in dut.ports}
    return Wave(data["time"], v, data["i(vvdd)"], vdd, {p: data[f"i(v{p.lower()})"] for p in currents})


def _clock(edges_ns: list[float], slew_ns: float, vdd: float) -> str:
    events = []
    for t in edges_ns:
        events += [(t, 1.0), (t + PERIOD_NS / 2, 0.0)]
    return _pwl(events, 0.0, slew_ns, vdd)


# ---------------------------------------------------------------- CLK -> Q / QB and energy

EDGES_NS = [1.0, 3.0, 5.0, 7.0]   # prime Q=0 (D=0), Q rises, Q falls, (tspc_dff) Q holds 0


def _d_events() -> list[tuple[float, float]]:
    """D in the CLK-low half before each edge: 1 before the second edge, 0 before the third."""
    return [(EDGES_NS[0] + 1.5, 1.0), (EDGES_NS[1] + 1.5, 0.0)]


@dataclass
class ArcPoint:
    delay_ns: dict        # (pin, 'rise'|'fall') -> ns
    slew_ns: dict
    energy_pj: dict       # 'q_rise', 'q_fall', 'clk_rise', 'clk_fall'


def arc_point(dut: Dut, pvt: Pvt, slew_ns: float, load_pf: float, pin: str, work: Path) -> ArcPoint:
    """One transient: the edges of EDGES_NS with `pin` loaded by load_pf."""
    vdd = pvt.vdd_v
    sources = {"CLK": _clock(EDGES_NS, slew_ns, vdd)}
    if dut.has_d:
        sources["D"] = _pwl(_d_events(), 0.0, SLEWS_NS[0], vdd)
    loads = {p: (load_pf if p == pin else LOADS_PF[0]) for p in ("Q", "QB")}
    tag = f"arc_{pvt.lib_name}_{pin}_{slew_ns}_{load_pf}"
    w = _run(dut, pvt, tag, sources, loads, EDGES_NS[-1] + PERIOD_NS + 0.5, work)
    delay, slew, energy = {}, {}, {}
    for p in ("Q", "QB"):
        for rising in (True, False):
            # the first output edge after the second CLK edge, of this direction, and its CLK edge
            t_out = w.crossings(p, 0.5, rising, EDGES_NS[1])[0]
            t_clk = max(e for e in EDGES_NS if e <= t_out)
            t20 = w.crossings(p, 0.2 if rising else 0.8, rising, t_clk)[0]
            t80 = w.crossings(p, 0.8 if rising else 0.2, rising, t_clk)[0]
            key = (p, "rise" if rising else "fall")
            delay[key], slew[key] = t_out - t_clk, t80 - t20
    ramp = slew_ns / SLEW_SPAN
    half = PERIOD_NS / 2

    def window(t_edge: float) -> float:
        return w.energy_pj(t_edge - ramp / 2, t_edge - ramp / 2 + half)

    c_q = loads["Q"] * vdd * vdd
    c_qb = loads["QB"] * vdd * vdd
    t_qr = max(e for e in EDGES_NS if e <= w.crossings("Q", 0.5, True, EDGES_NS[1])[0])
    t_qf = max(e for e in EDGES_NS if e <= w.crossings("Q", 0.5, False, EDGES_NS[1])[0])
    rise_total, fall_total = window(t_qr) - c_q, window(t_qf) - c_qb
    if dut.has_d:   # EDGES_NS[3]: Q holds, the clock-only energy
        energy["clk_rise"] = window(EDGES_NS[3])
        energy["clk_fall"] = window(EDGES_NS[3] + half)
    else:           # a divider switches Q on every rising edge: all of that energy is the Q arc's
        energy["clk_rise"] = 0.0
        energy["clk_fall"] = window(t_qr + half)
    energy["q_rise"] = rise_total - energy["clk_rise"]
    energy["q_fall"] = fall_total - energy["clk_rise"]
    return ArcPoint(delay, slew, energy)


# ---------------------------------------------------------------- setup / hold

def _captures(dut: Dut, pvt: Pvt, clk_slew: float, d_slew: float, d_rises: bool, d_at_ns: float,
              hold: bool, work: Path, tag: str) -> bool:
    """One probe around the CLK edge at EDGES_NS[1]; D's transition at d_at_ns goes to `new`.
    Setup: Q primed to the old value, D moves to `new` before the edge; pass if Q becomes `new`.
    Hold: Q primed to `new`, D holds the old value over the edge and leaves it after; pass if Q
    becomes the old value."""
    vdd = pvt.vdd_v
    new = 1.0 if d_rises else 0.0
    old = 1.0 - new
    if hold:
        d0, events, want = new, [(EDGES_NS[0] + 0.5, old), (d_at_ns, new)], old
    else:
        d0, events, want = old, [(d_at_ns, new)], new
    edge = EDGES_NS[1]
    sources = {"CLK": _clock([EDGES_NS[0], edge], clk_slew, vdd), "D": _pwl(events, d0, d_slew, vdd)}
    w = _run(dut, pvt, tag, sources, {"Q": LOADS_PF[0], "QB": LOADS_PF[0]}, edge + PERIOD_NS * 0.9, work)
    got = w.level("Q", edge + PERIOD_NS * 0.85)
    return got > 0.8 if want == 1.0 else got < 0.2


def constraint(dut: Dut, pvt: Pvt, clk_slew: float, d_slew: float, d_rises: bool, hold: bool, work: Path) -> float:
    """Setup (ns before the edge) or hold (ns after it) by bisection, 50 % points."""
    edge = EDGES_NS[1]
    lo, hi = -0.2, 0.4          # offsets: setup = edge - t_d, hold = t_d - edge
    kind = "hold" if hold else "setup"
    tag = f"{kind}_{pvt.lib_name}_{'r' if d_rises else 'f'}_{clk_slew}_{d_slew}"

    def ok(offset: float) -> bool:
        t_d = edge + offset if hold else edge - offset
        return _captures(dut, pvt, clk_slew, d_slew, d_rises, t_d, hold, work, tag)

    for _ in range(4):   # widen the bracket until the check fails at lo and passes at hi
        if ok(hi) and not ok(lo):
            break
        lo, hi = lo - 0.3, hi + 0.3
    else:
        raise sim.SimError(f"{dut.name} {tag}: no {kind} boundary within [{lo}, {hi}] ns")
    while hi - lo > BISECT_NS:
        mid = (lo + hi) / 2
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return round(hi, 4)


# ---------------------------------------------------------------- toggle rate (min_period)

SWING_FLOOR = 0.6          # of VDD: a row cell's output crosses both the 20 % and the 80 % level


def divider_wave(dut: Dut, pvt: Pvt, freq_hz: float, work: Path, tag: str, load_pf: float = 0.002,
                 max_step_ns: float | None = None, settle: int = division.SETTLE_CYCLES,
                 count: int = division.COUNT_CYCLES) -> Wave:
    """settle + count + 1 cycles of a clock with edges of min(5 % T, 20 ps); tspc_dff is wired as a
    divider at its pins (QB -> D)."""
    period_ns = 1e9 / freq_hz
    edge_ns = min(0.05 * period_ns, 0.02)
    vdd = pvt.vdd_v
    clock = f"PULSE(0 {vdd} {period_ns / 2}n {edge_ns}n {edge_ns}n {period_ns / 2 - edge_ns}n {period_ns}n)"
    netlist, ports, name = dut.netlist, list(dut.ports), dut.name
    if dut.has_d:   # the divider's feedback, outside the cell
        ports = [p for p in ports if p != "D"]
        name = f"{dut.name}_div"
        netlist += (f".subckt {name} {' '.join(ports)}\nXf {' '.join('QB' if p == 'D' else p for p in dut.ports)}"
                    f" {dut.name}\n.ends\n")
    cycles = settle + count + 1
    return _run(Dut(name, netlist, tuple(ports)), pvt, tag, {"CLK": clock}, {"Q": load_pf}, cycles * period_ns,
                work, step_ps=period_ns * 5, max_step_ns=max_step_ns)


def divides(w: Wave, freq_hz: float, count: int = division.COUNT_CYCLES) -> division.Verdict:
    """knip.division's verdict on Q - VDD/2 over the last `count` clock periods (the clock rises at
    (k + 1/2) T here, so the verdict's phase is against that edge, which the decision does not need)."""
    return division.judge(w.t, w.v["Q"] - w.vdd / 2, freq_hz, floor_v=SWING_FLOOR * w.vdd, count_cycles=count)


def toggles(dut: Dut, pvt: Pvt, freq_hz: float, work: Path, tag: str, max_step_ns: float | None = None,
            settle: int = division.SETTLE_CYCLES, count: int = division.COUNT_CYCLES) -> bool:
    w = divider_wave(dut, pvt, freq_hz, work, tag, max_step_ns=max_step_ns, settle=settle, count=count)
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
    return w.energy_pj(end_ns - division.COUNT_CYCLES * period_ns, end_ns) / (division.COUNT_CYCLES / 2)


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


# ---------------------------------------------------------------- pin capacitance and leakage

def pin_cap_pf(dut: Dut, pvt: Pvt, pin: str, work: Path) -> float:
    """Charge drawn from the pin's source over a rising and a falling ramp (the other inputs low), / V."""
    t_r, t_f = 1.0, 2.0
    sources = {p: "DC 0" for p in ("CLK", "D") if p in dut.ports}
    sources[pin] = _pwl([(t_r, 1.0), (t_f, 0.0)], 0.0, SLEWS_NS[1], pvt.vdd_v)
    w = _run(dut, pvt, f"cap_{pvt.lib_name}_{pin}", sources, {}, 3.0, work, currents=(pin,))
    t, i = w.t * 1e9, w.i[pin]

    def charge(t_ns: float) -> float:
        m = (t > t_ns - 0.5) & (t < t_ns + 0.5)
        return abs(float(np.trapezoid(i[m], t[m] * 1e-9)))

    return round((charge(t_r) + charge(t_f)) / 2 / pvt.vdd_v * 1e12, 6)


def leakage_pw(dut: Dut, pvt: Pvt, q_high: bool, work: Path) -> float:
    """Supply power 5-6 ns after the last CLK edge (CLK low), with Q high or low."""
    vdd = pvt.vdd_v
    tag = f"leak_{pvt.lib_name}_{int(q_high)}"
    # a divider toggles on every edge from an unknown start: one edge or two, whichever gives the state
    for edges in ([1.0, 3.0], [1.0]) if not dut.has_d else ([1.0, 3.0],):
        sources = {"CLK": _clock(edges, SLEWS_NS[0], vdd)}
        if dut.has_d:
            sources["D"] = f"DC {vdd if q_high else 0}"
        w = _run(dut, pvt, f"{tag}_{len(edges)}", sources, {"Q": LOADS_PF[0], "QB": LOADS_PF[0]}, 9.0, work)
        if (w.level("Q", 8.5) > 0.5) == q_high:
            return round(float(np.mean(-w.i_vdd[(w.t >= 8e-9) & (w.t <= 9e-9)])) * vdd * 1e12, 3)
    raise sim.SimError(f"{dut.name}: could not hold Q={int(q_high)} for the leakage bench")


# ---------------------------------------------------------------- whole characterisation

@dataclass
class Characterisation:
    dut: str
    pvt: str
    vdd_v: float
    delay: dict = field(default_factory=dict)      # (pin, dir) -> 3x3 (slew x load)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)     # 'q_rise'/'q_fall' -> 3x3, 'clk_rise'/'clk_fall' -> [slew]
    setup: dict = field(default_factory=dict)      # 'rise'/'fall' -> 2x2 (d slew x clk slew)
    hold: dict = field(default_factory=dict)
    cap_pf: dict = field(default_factory=dict)
    leakage_pw: float = 0.0
    min_period_ns: float = 0.0


def characterise(dut: Dut, pvt: Pvt, work: Path, jobs: int = 8, progress=None) -> Characterisation:
    """Every bench of one cell at one corner, run in parallel; progress(done, total, what) is told."""
    work = Path(work)
    tasks = {}
    for pin in ("Q", "QB"):
        for i, s in enumerate(SLEWS_NS):
            for j, c in enumerate(LOADS_PF):
                tasks[("arc", pin, i, j)] = (arc_point, dut, pvt, s, c, pin, work)
    if dut.has_d:
        for kind in ("setup", "hold"):
            for rises in (True, False):
                for i, ds in enumerate(CONSTRAINT_SLEWS_NS):
                    for j, cs in enumerate(CONSTRAINT_SLEWS_NS):
                        tasks[(kind, rises, i, j)] = (constraint, dut, pvt, cs, ds, rises, kind == "hold", work)
    for pin in ("CLK", "D"):
        if pin in dut.ports:
            tasks[("cap", pin)] = (pin_cap_pf, dut, pvt, pin, work)
    for q in (False, True):
        tasks[("leak", q)] = (leakage_pw, dut, pvt, q, work)
    tasks[("fmax",)] = (fmax_hz, dut, pvt, work)
    out = Characterisation(dut.name, pvt.lib_name, pvt.vdd_v)
    results = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(fn, *args): key for key, (fn, *args) in tasks.items()}
        for n, fut in enumerate(cf.as_completed(futures), 1):
            results[futures[fut]] = fut.result()
            if progress:
                progress(n, len(futures), f"{dut.name} {pvt.lib_name} {futures[fut][0]}")
    grid = lambda f: [[f(i, j) for j in range(3)] for i in range(3)]
    for pin in ("Q", "QB"):
        for d in ("rise", "fall"):
            out.delay[(pin, d)] = grid(lambda i, j: results[("arc", pin, i, j)].delay_ns[(pin, d)])
            out.transition[(pin, d)] = grid(lambda i, j: results[("arc", pin, i, j)].slew_ns[(pin, d)])
    for k in ("q_rise", "q_fall"):
        out.energy[k] = grid(lambda i, j: results[("arc", "Q", i, j)].energy_pj[k])
    for k in ("clk_rise", "clk_fall"):
        out.energy[k] = [results[("arc", "Q", i, 0)].energy_pj[k] for i in range(3)]
    if dut.has_d:
        for kind, table in (("setup", out.setup), ("hold", out.hold)):
            for rises in (True, False):
                table["rise" if rises else "fall"] = [[results[(kind, rises, i, j)] for j in range(2)] for i in range(2)]
    out.cap_pf = {k[1]: v for k, v in results.items() if k[0] == "cap"}
    out.leakage_pw = round((results[("leak", False)] + results[("leak", True)]) / 2, 3)
    out.min_period_ns = round(1e9 / results[("fmax",)], 4)
    return out


def print_progress(done: int, total: int, what: str) -> None:
    print(f"\r[{done}/{total}] {what:<40}", end="\n" if done == total else "", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- Liberty text

CELL_FUNCTIONS = {
    # cell -> (next_state of its ff group, input pins)
    "tspc_dff": ("D", ["CLK", "D"]),
    "tspc_div2": ("IQN", ["CLK"]),
}


def _table(name: str, template: str, rows, index: tuple[tuple, ...] = ()) -> list[str]:
    out = [f"        {name} ({template}) {{"]
    for k, idx in enumerate(index, 1):
        out.append(f"          index_{k} (\"{', '.join(f'{v:g}' for v in idx)}\");")
    if rows and isinstance(rows[0], (list, tuple)):
        body = ", \\\n            ".join('"' + ", ".join(f"{v:.5f}" for v in r) + '"' for r in rows)
    else:
        body = '"' + ", ".join(f"{v:.5f}" for v in rows) + '"'
    out += [f"          values ({body});", "        }"]
    return out


def library_text(chars: list[Characterisation], area_um2: dict[str, float], pvt: Pvt) -> str:
    """One Liberty library with the characterised cells at one corner (kit units and thresholds)."""
    name = f"knip_{'_'.join(c.dut for c in chars)}_{pvt.lib_name}"
    o = [f"library ({name}) {{",
         '  comment : "KNIP TSPC row cells, characterised by knip.liberty with ngspice on Magic R+C netlists";',
         "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_derate_from_library : 1;", "  nom_process : 1;",
         f"  nom_temperature : {pvt.corner.temp_c:g};", f"  nom_voltage : {pvt.vdd_v:g};",
         f"  operating_conditions ({name}) {{", "    process : 1;",
         f"    temperature : {pvt.corner.temp_c:g};", f"    voltage : {pvt.vdd_v:g};", "  }",
         f"  default_operating_conditions : {name};",
         f"  voltage_map (VDD, {pvt.vdd_v:g});", "  voltage_map (VSS, 0);",
         "  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 (\"{', '.join(f'{v:g}' for v in SLEWS_NS)}\");",
         f"    index_2 (\"{', '.join(f'{v:g}' for v in LOADS_PF)}\");", "  }",
         "  power_lut_template (energy_3x3) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 (\"{', '.join(f'{v:g}' for v in SLEWS_NS)}\");",
         f"    index_2 (\"{', '.join(f'{v:g}' for v in LOADS_PF)}\");", "  }",
         "  power_lut_template (energy_3) {", "    variable_1 : input_transition_time;",
         f"    index_1 (\"{', '.join(f'{v:g}' for v in SLEWS_NS)}\");", "  }",
         "  lu_table_template (constraint_2x2) {", "    variable_1 : constrained_pin_transition;",
         "    variable_2 : related_pin_transition;",
         f"    index_1 (\"{', '.join(f'{v:g}' for v in CONSTRAINT_SLEWS_NS)}\");",
         f"    index_2 (\"{', '.join(f'{v:g}' for v in CONSTRAINT_SLEWS_NS)}\");", "  }"]
    for c in chars:
        o += _cell_text(c, area_um2[c.dut])
    o += ["}", ""]
    return "\n".join(o)


def _cell_text(c: Characterisation, area: float) -> list[str]:
    next_state, inputs = CELL_FUNCTIONS[c.dut]
    o = [f"  cell ({c.dut}) {{", f"    area : {area:.4f};", f"    cell_leakage_power : {c.leakage_pw:.3f};",
         '    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";', "    }",
         '    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";', "    }",
         "    ff (IQ, IQN) {", '      clocked_on : "CLK";', f'      next_state : "{next_state}";', "    }"]
    for pin in inputs:
        o += [f"    pin ({pin}) {{", '      direction : "input";', '      related_ground_pin : "VSS";',
              '      related_power_pin : "VDD";', f"      capacitance : {c.cap_pf[pin]:.6f};"]
        if pin == "CLK":
            o += ["      clock : true;", f"      min_period : {c.min_period_ns:.4f};", "      internal_power () {"]
            o += ["  " + x for x in _table("rise_power", "energy_3", c.energy["clk_rise"])]
            o += ["  " + x for x in _table("fall_power", "energy_3", c.energy["clk_fall"])]
            o += ["      }"]
        else:
            for kind, table in (("setup_rising", c.setup), ("hold_rising", c.hold)):
                o += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind};"]
                o += _table("rise_constraint", "constraint_2x2", table["rise"])
                o += _table("fall_constraint", "constraint_2x2", table["fall"])
                o += ["      }"]
        o += ["    }"]
    for pin, func in (("Q", "IQ"), ("QB", "IQN")):
        o += [f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{func}";',
              '      related_ground_pin : "VSS";', '      related_power_pin : "VDD";',
              f"      max_capacitance : {LOADS_PF[-1]:g};",
              "      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;",
              "        timing_sense : non_unate;"]
        o += _table("cell_rise", "delay_3x3", c.delay[(pin, "rise")])
        o += _table("rise_transition", "delay_3x3", c.transition[(pin, "rise")])
        o += _table("cell_fall", "delay_3x3", c.delay[(pin, "fall")])
        o += _table("fall_transition", "delay_3x3", c.transition[(pin, "fall")])
        o += ["      }"]
        if pin == "Q":
            o += ["      internal_power () {", '        related_pin : "CLK";']
            o += ["  " + x for x in _table("rise_power", "energy_3x3", c.energy["q_rise"])]
            o += ["  " + x for x in _table("fall_power", "energy_3x3", c.energy["q_fall"])]
            o += ["      }"]
        o += ["    }"]
    o += ["  }"]
    return o


def read_table(lib_text: str, cell: str, pin: str, table: str) -> np.ndarray:
    """A table of a pin of a cell in a Liberty written by library_text (first occurrence)."""
    body = lib_text[lib_text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    m = re.search(rf"{table} \([^)]*\) \{{.*?values \((.*?)\);", body, re.S)
    if not m:
        raise ValueError(f"no {table} for {cell}/{pin}")
    rows = re.findall(r'"([^"]*)"', m.group(1))
    return np.array([[float(v) for v in r.split(",")] for r in rows])


def interpolate(lib_text: str, cell: str, pin: str, table: str, slew_ns: float, load_pf: float) -> float:
    """A delay-table value between its grid points, bilinear in slew and load as OpenSTA reads it
    (the point must lie inside the grid: extrapolation is not what is being checked)."""
    if not (SLEWS_NS[0] <= slew_ns <= SLEWS_NS[-1] and LOADS_PF[0] <= load_pf <= LOADS_PF[-1]):
        raise ValueError(f"({slew_ns} ns, {load_pf} pF) lies outside the table grid")
    values = read_table(lib_text, cell, pin, table)
    by_slew = [np.interp(load_pf, LOADS_PF, row) for row in values]
    return float(np.interp(slew_ns, SLEWS_NS, by_slew))


CELLS = ("tspc_dff", "tspc_div2")
CORNERS = {"": TYP, "_slow": SLOW}   # file suffix -> corner


def lib_path(cell: str, suffix: str) -> Path:
    from .kit import CELLS as CELL_DIR
    return CELL_DIR / cell / f"{cell}{suffix}.lib"


def area_um2(cell: str) -> float:
    from .views import boundary
    x0, y0, x1, y1 = boundary(entry(cell).build())
    return round((x1 - x0) * (y1 - y0), 4)


def generate(cells=CELLS, corners=tuple(CORNERS), jobs: int = 8) -> dict[Path, str]:
    """Characterise every cell at its corners: {path: text} of cells/<cell>/<cell>[_slow].lib and, from
    the typical library, the Verilog model cells/<cell>/<cell>.v (nothing is written here)."""
    texts = {}
    for cell in cells:
        dut = extracted(cell)
        for suffix in corners:
            pvt = CORNERS[suffix]
            c = characterise(dut, pvt, BUILD / "liberty" / cell / pvt.lib_name, jobs, print_progress)
            lib = library_text([c], {cell: area_um2(cell)}, pvt)
            texts[lib_path(cell, suffix)] = lib
            if pvt is TYP:
                texts[lib_path(cell, "").with_suffix(".v")] = verilog_text(cell, lib)
            print(f"{cell} {pvt.lib_name}: CLK->Q rise/fall {c.delay[('Q', 'rise')][1][1]:.4f}/"
                  f"{c.delay[('Q', 'fall')][1][1]:.4f} ns, min_period {c.min_period_ns} ns", flush=True)
    return texts


def write_all(cells=CELLS, corners=tuple(CORNERS), jobs: int = 8) -> list[Path]:
    """generate() and write its files, only once every bench has run (nothing half-written)."""
    texts = generate(cells, corners, jobs)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


VERILOG = """// {cell}: behavioural model of the KNIP TSPC {what}, rising edge.
// Specify delays: the typical-corner Liberty ({cell}.lib, written by knip.liberty from ngspice runs on the
// Magic R+C netlist) at its middle point, CLK slew {slew:g} ns and load {load:g} pF.{note}
`timescale 1ns/1ps
module {cell} ({ports});
  input CLK;{d_decl}
  output Q, QB;
  reg IQ;
  reg notifier;
{body}
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;
  assign QB = ~IQ;
  specify
    {q_path} = ({q_r:.4f}, {q_f:.4f});
    {qb_path} = ({qb_r:.4f}, {qb_f:.4f});{checks}
    $period(posedge CLK, {period:.4f}, notifier);
  endspecify
endmodule
"""


def verilog_text(cell: str, lib_text: str) -> str:
    """The cell's behavioural model, its specify values read from its typical Liberty."""
    mid = lambda pin, table: float(read_table(lib_text, cell, pin, table)[1][1])
    period = float(re.search(r"min_period : ([0-9.]+);", lib_text).group(1))
    has_d = cell == "tspc_dff"
    checks = ""
    if has_d:   # the worst value of each table, as a plain check
        su = lib_text[lib_text.index("setup_rising"):]
        ho = lib_text[lib_text.index("hold_rising"):]
        worst = lambda text: max(float(v) for part in re.findall(r'values \((.*?)\);', text, re.S)[:2]
                                 for v in re.findall(r"[-0-9.]+", part))
        checks = (f"\n    $setup(D, posedge CLK, {max(worst(su), 0.0):.4f}, notifier);"
                  f"\n    $hold(posedge CLK, D, {max(worst(ho), 0.0):.4f}, notifier);")
    return VERILOG.format(
        cell=cell, what="D flip-flop" if has_d else "divide-by-2 (QB fed back to D inside the cell)",
        slew=SLEWS_NS[1], load=LOADS_PF[1],
        note="" if has_d else "\n// The silicon powers up in either state; the model starts at Q = 0 so that it toggles.",
        ports="CLK, D, Q, QB" if has_d else "CLK, Q, QB", d_decl="\n  input D;" if has_d else "",
        body=("  always @(posedge CLK) IQ <= D;" if has_d else "  initial IQ = 1'b0;\n  always @(posedge CLK) IQ <= ~IQ;"),
        q_path="(posedge CLK => (Q +: D))" if has_d else "(CLK => Q)",
        qb_path="(posedge CLK => (QB -: D))" if has_d else "(CLK => QB)",
        q_r=mid("Q", "cell_rise"), q_f=mid("Q", "cell_fall"), qb_r=mid("QB", "cell_rise"), qb_f=mid("QB", "cell_fall"),
        checks=checks, period=period)


if __name__ == "__main__":
    from .kit import force_pdk_env
    force_pdk_env()
    # python -m knip.liberty [cell ...] [--slow | --typ]
    picked = [a for a in sys.argv[1:] if not a.startswith("--")]
    only = {"--typ": ("",), "--slow": ("_slow",)}
    corners = next((only[a] for a in sys.argv[1:] if a in only), tuple(CORNERS))
    write_all(picked or CELLS, corners)
