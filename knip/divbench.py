"""Divide-by-2 benches shared by every rival (CML, ECL, TSPC, the kit's dfrbp_1 baseline).

A DUT is a netlist with a subcircuit and a pin map. Differential DUTs take CK/CKB around a common mode
with a differential peak amplitude A (CK - CKB = A sin wt) and give Q/QB; single-ended DUTs take CLK
= Vdc + A sin wt and give Q. Each output carries a fixed load capacitance. Division is judged on many
output cycles after settling: in the measurement window the output must cross once per input period,
every interval within 30 % of the input period, at one phase against the input (locked, not a
free-running oscillation near half the input frequency), and swing at least a fifth of the supply."""
from __future__ import annotations

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, sim
from .netlist import subckt_ports

SETTLE_CYCLES = 8
MEASURE_CYCLES = 16
# 40 points per input period: against 100 the differential output moved by under 2 mV on the extracted
# CML divider at 8 GHz, at a third of the run time; every characterisation reruns one point at half the step
STEPS_PER_PERIOD = 40
LOCK_CONCENTRATION = 0.9
LOAD_F = 5e-15
KICK_A = 100e-6


@dataclass(frozen=True)
class Dut:
    name: str
    netlist: str                    # text holding `subckt` (and anything it calls)
    subckt: str
    pins: dict[str, str]            # role -> subckt pin: CK, CKB | CLK ; Q, QB ; VDD, VSS ; VB ; others tied via `ties`
    vdd: float = 1.2
    ck_dc: float = 0.9              # common mode (diff) or DC level (single)
    differential: bool = True
    bias: tuple[str, str, dict[str, str]] | None = None    # (netlist, subckt, pin map) making VB from VDD
    ties: dict[str, str] = field(default_factory=dict)     # other subckt pin -> "VDD" / "VSS"
    extractor: str = "schematic"
    max_step_s: float | None = None  # a cap on the time step where period / STEPS_PER_PERIOD is too coarse


@dataclass
class Wave:
    t: np.ndarray
    q: np.ndarray            # Q (single) or Q - QB (differential)
    q_se: np.ndarray         # Q alone
    i_vdd: float             # average supply current, A


def _deck(dut: Dut, corner: sim.Corner, f_hz: float | None, amp: float, cycles: int, step_s: float,
          out: str) -> str:
    vdd = dut.vdd * corner.vdd_scale
    ports = subckt_ports(dut.netlist, dut.subckt)
    role_of = {pin: role for role, pin in dut.pins.items()}
    nodes = []
    for p in ports:
        role = role_of.get(p)
        if role is None:
            tie = dut.ties.get(p)
            if tie is None:
                raise ValueError(f"{dut.name}: pin {p} of {dut.subckt} has no role and no tie")
            nodes.append({"VDD": "vdd", "VSS": "0"}[tie])
        else:
            nodes.append({"VSS": "0", "VDD": "vdd"}.get(role, role.lower()))
    period = 1 / f_hz if f_hz else 1 / 20e9
    t_stop = cycles * period
    ck_dc = dut.ck_dc * corner.vdd_scale
    lines = [f"Vdd vdd 0 {vdd}"]
    if dut.differential:
        lines += [f"Vck ck 0 sin({ck_dc} {amp / 2 if f_hz else 0} {f_hz or 1e9} 0 0 0)",
                  f"Vckb ckb 0 sin({ck_dc} {amp / 2 if f_hz else 0} {f_hz or 1e9} 0 0 180)"]
    else:
        lines += [f"Vclk clk 0 sin({ck_dc} {amp if f_hz else 0} {f_hz or 1e9} 0 0 0)"]
    lines.append(f"XDUT {' '.join(nodes)} {dut.subckt}")
    if dut.bias:
        bnet, bsub, bpins = dut.bias
        bports = subckt_ports(bnet, bsub)
        # the reference has its own supply: i(vdd) is the divider's current alone
        lines.append(f"Vddb vddb 0 {vdd}")
        lines.append(f"XBIAS {' '.join({'VDD': 'vddb', 'VSS': '0', 'VB': 'vb'}.get(bpins.get(p, ''), p + '_nc') for p in bports)} {bsub}")
    lines += [f"Cq q 0 {LOAD_F}", f"Ikick q 0 pulse(0 {KICK_A} {period / 4} {period / 20} {period / 20} {period / 2} 1)"]
    if "QB" in dut.pins:
        lines.append(f"Cqb qb 0 {LOAD_F}")
    includes = [dut.netlist] + ([dut.bias[0]] if dut.bias else [])
    probe = "v(q) v(qb)" if "QB" in dut.pins else "v(q)"
    control = (f"tran {step_s} {t_stop} uic\n"
               f"meas tran iavg avg i(vdd) from={t_stop - MEASURE_CYCLES * period} to={t_stop}\n"
               f"wrdata {out} {probe}")
    # trapezoidal integration with the KLU solver: three times faster than gear here, same results
    # (the time-step check of every characterisation reruns one point at half the step)
    return sim.deck(f"{dut.name} div2 bench", corner, "\n".join(lines), includes=includes, control=control,
                    method="trap", klu=True)


def step_s(dut: Dut, f_hz: float | None) -> float:
    """The bench's time step: STEPS_PER_PERIOD per input period (a 20 GHz period with no input), capped by
    the DUT's max_step_s."""
    return min((1 / f_hz if f_hz else 1 / 20e9) / STEPS_PER_PERIOD, dut.max_step_s or math.inf)


# ngspice can stop on "timestep too small" where the start from zero (uic) meets a strong device: the
# extracted ecl_div2 at mos_ff/hbt_bcs did, in bias_ecl's diode, 0.17 ns into a 2 GHz run. Such a run is
# repeated with half the step, at most twice; a third failure is an error like any other.
STEP_HALVINGS = 2


def simulate(dut: Dut, corner: sim.Corner, workdir: Path, f_hz: float | None, amp: float, *,
             step_scale: float = 1.0, cycles: int = SETTLE_CYCLES + MEASURE_CYCLES,
             halvings_left: int = STEP_HALVINGS) -> Wave:
    """One transient: input at f_hz (None: no input swing, for self-oscillation) and amplitude amp."""
    period = 1 / f_hz if f_hz else 1 / 20e9
    step = step_s(dut, f_hz) * step_scale
    tag = f"{dut.name}_{corner.name}_{(f_hz or 0) / 1e9:.3f}G_{amp * 1e3:.1f}mV_s{step_scale:g}"
    tag = tag.replace(".", "p")
    work = Path(workdir) / tag
    try:
        log = sim.run(_deck(dut, corner, f_hz, amp, cycles, step, "wave.txt"), work, "bench")
    except sim.SimError as e:
        if "Timestep too small" not in str(e) or halvings_left == 0:
            raise
        return simulate(dut, corner, workdir, f_hz, amp, step_scale=step_scale / 2, cycles=cycles,
                        halvings_left=halvings_left - 1)
    cols = sim.read_wrdata(work / "wave.txt")
    names = list(cols)
    t, q = cols[names[0]], cols[names[1]]
    qb = cols[names[2]] if "QB" in dut.pins else None
    i_avg = abs(sim.measurements(log, ["iavg"])["iavg"])
    return Wave(t, q - qb if qb is not None else q - dut.vdd * corner.vdd_scale / 2, q, i_avg)


def _window(w: Wave, period: float, cycles: int) -> tuple[np.ndarray, np.ndarray]:
    m = w.t >= w.t[-1] - cycles * period
    return w.t[m], w.q[m]


def crossings(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    s = np.sign(v)
    idx = np.where((s[:-1] != s[1:]) & (s[:-1] != 0))[0]
    return np.array([t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx])


def divides(w: Wave, f_hz: float, vdd: float) -> bool:
    period = 1 / f_hz
    t, v = _window(w, period, MEASURE_CYCLES)
    x = crossings(t, v)
    if abs(len(x) - MEASURE_CYCLES) > 1 or len(x) < 4:
        return False
    gaps = np.diff(x)
    if np.any(np.abs(gaps - period) > 0.3 * period):
        return False
    # locked to the input: the crossings keep one phase against it (a free-running oscillation near
    # half the input frequency drifts through every phase)
    if abs(np.mean(np.exp(2j * np.pi * (x % period) / period))) < LOCK_CONCENTRATION:
        return False
    return bool(v.max() - v.min() >= 0.2 * vdd)      # a Python bool: the verdict goes into JSON files


def oscillation_hz(w: Wave, vdd: float) -> float:
    """Self-oscillation frequency of the output over the second half of the run (0 if it does not swing)."""
    half = w.t >= w.t[-1] / 2
    t, v = w.t[half], w.q[half]
    if v.max() - v.min() < 0.1 * vdd:
        return 0.0
    x = crossings(t, v - np.mean(v))
    if len(x) < 4:
        return 0.0
    return 1 / (2 * np.mean(np.diff(x)))


def clock_to_q_s(w: Wave, f_hz: float) -> float:
    """Mean delay from the rising input crossing (at k / f_hz: the input is a sine of zero phase) to the
    output crossing that follows, over the measurement window; the ÷2 output crosses once per period."""
    period = 1 / f_hz
    t, v = _window(w, period, MEASURE_CYCLES)
    x = crossings(t, v)
    if len(x) < 4:
        raise ValueError("the output does not toggle: no clock-to-Q delay")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (x % period) / period)))
    return float((phase % (2 * np.pi)) / (2 * np.pi) * period)


def swing(w: Wave, f_hz: float) -> tuple[float, float]:
    """(single-ended peak-to-peak of Q, peak-to-peak of Q - QB) in the measurement window."""
    period = 1 / f_hz
    m = w.t >= w.t[-1] - MEASURE_CYCLES * period
    return float(np.ptp(w.q_se[m])), float(np.ptp(w.q[m]))


class Progress:
    def __init__(self, what: str, total: int):
        self.what, self.total, self.done, self.t0 = what, total, 0, time.perf_counter()

    def tick(self, note: str = "") -> None:
        self.done += 1
        if os.environ.get("KNIP_QUIET"):
            return
        print(f"  [{self.what}] {self.done}/{self.total} {note} ({time.perf_counter() - self.t0:.0f} s)", file=sys.stderr, flush=True)


def _edge(passes, good: float, bad: float, resolution: float) -> float:
    """Bisection on a log scale between a value that passes and one that fails; the last that passes."""
    while max(good, bad) / min(good, bad) > 1 + resolution:
        mid = math.sqrt(good * bad)
        good, bad = (mid, bad) if passes(mid) else (good, mid)
    return good


def _divides_at(dut: Dut, corner: sim.Corner, workdir: Path, amp: float):
    vdd = dut.vdd * corner.vdd_scale
    return lambda f: divides(simulate(dut, corner, workdir, f, amp), f, vdd)


def max_rate(dut: Dut, corner: sim.Corner, workdir: Path, amp: float, f_lo: float, f_hi: float,
             resolution: float = 0.02) -> float:
    """Highest input frequency in [f_lo, f_hi] that divides at amplitude amp; 0 if f_lo does not divide."""
    ok = _divides_at(dut, corner, workdir, amp)
    if not ok(f_lo):
        return 0.0
    return f_hi if ok(f_hi) else _edge(ok, f_lo, f_hi, resolution)


def min_rate(dut: Dut, corner: sim.Corner, workdir: Path, amp: float, f_lo: float, f_hi: float,
             resolution: float = 0.02) -> float:
    """Lowest input frequency in [f_lo, f_hi] that divides at amplitude amp (f_hi must divide)."""
    ok = _divides_at(dut, corner, workdir, amp)
    if not ok(f_hi):
        raise ValueError(f"{dut.name}: {f_hi / 1e9:g} GHz does not divide at {amp * 1e3:.0f} mV")
    return f_lo if ok(f_lo) else _edge(ok, f_hi, f_lo, resolution)


def min_amplitude(dut: Dut, corner: sim.Corner, workdir: Path, f_hz: float, a_lo: float, a_hi: float,
                  resolution: float = 0.1, guess: float | None = None) -> float | None:
    """Smallest amplitude in [a_lo, a_hi] that divides at f_hz; None if a_hi does not divide.

    With a guess (the threshold at a neighbouring frequency) the bracket grows from it by factors of
    (1 + resolution), squared at each step, before the bisection: two runs where the curve is flat."""
    vdd = dut.vdd * corner.vdd_scale
    ok = lambda a: divides(simulate(dut, corner, workdir, f_hz, a), f_hz, vdd)
    if guess is None or not a_lo < guess < a_hi:
        if not ok(a_hi):
            return None
        return a_lo if ok(a_lo) else _edge(ok, a_hi, a_lo, resolution)
    passes = ok(guess)
    factor, probe = 1 + resolution, guess
    while True:
        nxt = max(a_lo, probe / factor) if passes else min(a_hi, probe * factor)
        if ok(nxt) != passes:
            good, bad = (probe, nxt) if passes else (nxt, probe)
            return _edge(ok, good, bad, resolution)
        if nxt in (a_lo, a_hi):
            return a_lo if passes else None
        probe, factor = nxt, factor * factor


def sensitivity_curve(dut: Dut, corner: sim.Corner, workdir: Path, freqs_hz: list[float], a_lo: float,
                      a_hi: float, resolution: float = 0.1, progress: "Progress | None" = None
                      ) -> list[tuple[float, float | None]]:
    """min_amplitude over ascending frequencies, each search started from the last threshold found."""
    curve, guess = [], None
    for f in sorted(freqs_hz):
        a = min_amplitude(dut, corner, workdir, f, a_lo, a_hi, resolution, guess)
        curve.append((f, a))
        # past the upper edge (None) or on the floor (a_lo) the plain search is cheapest: two runs
        guess = a if a is not None and a > a_lo else None
        if progress:
            progress.tick(f"{f / 1e9:g} GHz: {'-' if a is None else f'{a * 1e3:.0f} mV'}")
    return curve


def parallel(jobs: list, what: str, workers: int | None = None) -> list:
    """Run zero-argument callables on all cores with progress; results in order."""
    progress = Progress(what, len(jobs))
    workers = workers or kit.job_slots()      # the job slots queue what the machine cannot run at once

    def run(job):
        result = job()
        progress.tick()
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))
