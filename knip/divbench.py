"""Divide-by-2 benches shared by every rival (CML, ECL, TSPC, the kit's dfrbp_1 baseline).

A DUT (knip.bench.Dut) is a netlist with a subcircuit and a pin map. Differential DUTs take CK/CKB around
a common mode with a differential peak amplitude A (CK - CKB = A sin wt) and give Q/QB; single-ended DUTs
take CLK = Vdc + A sin wt and give Q. Each output carries a fixed load capacitance. Whether a run divides is
knip.division's decision, on its counted periods after its settling ones."""
from __future__ import annotations

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, division, kit, sim
from .netlist import subckt_ports

# a real swing, what a next stage takes: the figures' floor; and the smallest swing the decision still
# counts as division, which tells a toggle rate that the swing sets from one that division sets
SWING_FLOOR = 0.2               # of the supply
DIVISION_FLOOR = 0.05
# with no input swing the bench runs at a 20 GHz reference period (time step and cycle count)
NO_INPUT_HZ = 20e9
# 40 points per input period: against 100 the differential output moved by under 2 mV on the extracted
# CML divider at 8 GHz, at a third of the run time; every characterisation reruns one point at half the step
STEPS_PER_PERIOD = 40
LOAD_F = 5e-15
KICK_A = 100e-6


def _deck(dut: bench.Dut, corner: sim.Corner, f_hz: float | None, amp: float, cycles: int, step_s: float,
          out: str) -> str:
    vdd = dut.vdd * corner.vdd_scale
    nodes = [{"VSS": "0", "VDD": "vdd"}.get(role, role.lower()) for role in dut.ports]
    period = 1 / (f_hz or NO_INPUT_HZ)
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
               f"meas tran iavg avg i(vdd) from={t_stop - division.COUNT_CYCLES * period} to={t_stop}\n"
               f"wrdata {out} {probe}")
    # trapezoidal integration with the KLU solver: three times faster than gear here, same results
    # (the time-step check of every characterisation reruns one point at half the step)
    return sim.deck(f"{dut.name} div2 bench", corner, "\n".join(lines), includes=includes, control=control,
                    method="trap", klu=True)


def step_s(dut: bench.Dut, f_hz: float | None) -> float:
    """The bench's time step: STEPS_PER_PERIOD per input period (NO_INPUT_HZ's with no input), capped by
    the DUT's max_step_s."""
    return min(1 / (f_hz or NO_INPUT_HZ) / STEPS_PER_PERIOD, dut.max_step_s or math.inf)


# ngspice can stop on "timestep too small" where the start from zero (uic) meets a strong device: the
# extracted ecl_div2 at mos_ff/hbt_bcs did, in bias_ecl's diode, 0.17 ns into a 2 GHz run. Such a run is
# repeated with half the step, at most twice; a third failure is an error like any other.
STEP_HALVINGS = 2


def simulate(dut: bench.Dut, corner: sim.Corner, workdir: Path, f_hz: float | None, amp: float, *,
             step_scale: float = 1.0, cycles: int = division.SETTLE_CYCLES + division.COUNT_CYCLES + 1,
             step: float | None = None, halvings_left: int = STEP_HALVINGS) -> bench.Wave:
    """One transient: input at f_hz (None: no input swing, for self-oscillation; cycles then count
    NO_INPUT_HZ periods) and amplitude amp, at the bench's step (or `step`) times step_scale."""
    step = (step or step_s(dut, f_hz)) * step_scale
    tag = f"{dut.name}_{corner.name}_{(f_hz or 0) / 1e9:.3f}G_{amp * 1e3:.1f}mV_{cycles}c_{step * 1e15:.0f}fs"
    tag = tag.replace(".", "p")
    work = Path(workdir) / tag
    try:
        log = sim.run(_deck(dut, corner, f_hz, amp, cycles, step, "wave.txt"), work, "bench")
    except sim.SimError as e:
        if "Timestep too small" not in str(e) or halvings_left == 0:
            raise
        return simulate(dut, corner, workdir, f_hz, amp, cycles=cycles, step=step / 2,
                        halvings_left=halvings_left - 1)
    return read_wave(dut, corner, work, log)


def read_wave(dut: bench.Dut, corner: sim.Corner, work: Path, log: str) -> bench.Wave:
    """The Wave of the bench's run in `work`, whose log is `log`: Q (and QB) and the average supply current."""
    t, q, *qb = sim.read_wrdata(work / "wave.txt").values()     # the deck writes v(q) (and v(qb))
    v = {"Q": q, "QB": qb[0]} if "QB" in dut.pins else {"Q": q}
    return bench.Wave(t, v, dut.vdd * corner.vdd_scale, i_vdd_avg=abs(sim.measurements(log, ["iavg"])["iavg"]))


def divides(w: bench.Wave, f_hz: float, vdd: float, floor: float = SWING_FLOOR) -> division.Verdict:
    """knip.division's verdict on the last division.COUNT_CYCLES periods, with a swing floor of floor x vdd."""
    return division.judge(w.t, w.q, f_hz, floor_v=floor * vdd, count_cycles=division.COUNT_CYCLES)


def self_oscillation(dut: bench.Dut, corner: sim.Corner, workdir: Path, run_s: float,
                     step: float) -> division.Oscillation:
    """The output with the clock held at its common mode (DC level) for run_s; judged on the second half."""
    w = simulate(dut, corner, workdir, None, 0.0, cycles=round(run_s * NO_INPUT_HZ), step=step)
    return division.oscillation(w.t, w.q, dut.vdd * corner.vdd_scale, run_s / 2)


def clock_to_q_s(w: bench.Wave, f_hz: float, vdd: float) -> float:
    """Rising input crossing (at k / f_hz: the input is a sine of zero phase) to the output crossing that
    follows (knip.division.clock_to_q_s), over the measurement window."""
    return division.clock_to_q_s(w.t, w.q, f_hz, division.COUNT_CYCLES, division.HYSTERESIS * SWING_FLOOR * vdd)


def swing(w: bench.Wave, f_hz: float) -> tuple[float, float]:
    """(single-ended peak-to-peak of Q, peak-to-peak of Q - QB) in the measurement window."""
    period = 1 / f_hz
    m = w.t >= w.t[-1] - division.COUNT_CYCLES * period
    return float(np.ptp(w.q_se[m])), float(np.ptp(w.q[m]))


def energy_per_output_cycle_fj(w: bench.Wave, f_hz: float, vdd: float) -> float:
    """Supply energy per output cycle (two input periods) of a run, from its average supply current."""
    return w.i_vdd_avg * vdd * 2 / f_hz * 1e15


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


def run_verdict(dut: bench.Dut, corner: sim.Corner, workdir: Path, f_hz: float, amp: float,
                floor: float = SWING_FLOOR) -> division.Verdict:
    """One bench run at f_hz and amp, judged with a swing floor of floor x the corner's supply."""
    return divides(simulate(dut, corner, workdir, f_hz, amp), f_hz, dut.vdd * corner.vdd_scale, floor)


def _divides_at(dut: bench.Dut, corner: sim.Corner, workdir: Path, amp: float, floor: float = SWING_FLOOR):
    return lambda f: run_verdict(dut, corner, workdir, f, amp, floor)


@dataclass(frozen=True)
class Edge:
    f_hz: float                     # the last frequency that divides
    stop: division.Verdict | None   # the verdict one step past it (None: the walk reached its limit)


def rate_edge(dut: bench.Dut, corner: sim.Corner, workdir: Path, amp: float, f_from: float, f_limit: float,
              step: float = 0.02, floor: float = SWING_FLOOR) -> Edge:
    """Walk from f_from, which must divide at amplitude amp, toward f_limit (up or down) in steps of
    `step`: the last frequency that divides before the first that does not, or f_limit. Near its edge a
    divider's verdict need not be monotonic: a bisection lands anywhere among islands that divide, the
    walk on the edge of the region that divides throughout."""
    ok = _divides_at(dut, corner, workdir, amp, floor)
    first = ok(f_from)
    if not first:
        raise ValueError(f"{dut.name}: {f_from / 1e9:g} GHz does not divide at {amp * 1e3:.0f} mV ({corner.name}): "
                         f"{first.reason} {first.detail}")
    factor = 1 + step if f_limit > f_from else 1 / (1 + step)
    f = f_from
    while True:
        nxt = f * factor
        if (nxt - f_limit) * (factor - 1) >= 0:         # past the limit
            last = ok(f_limit)
            return Edge(f_limit, None) if last else Edge(f, last)
        verdict = ok(nxt)
        if not verdict:
            return Edge(f, verdict)
        f = nxt


def min_amplitude(dut: bench.Dut, corner: sim.Corner, workdir: Path, f_hz: float, a_lo: float, a_hi: float,
                  resolution: float = 0.1, guess: float | None = None) -> float | None:
    """Smallest amplitude in [a_lo, a_hi] that divides at f_hz; None if a_hi does not divide.

    With a guess (the threshold at a neighbouring frequency) the bracket grows from it by factors of
    (1 + resolution), squared at each step, before the bisection: two runs where the curve is flat."""
    vdd = dut.vdd * corner.vdd_scale
    ok = lambda a: bool(run_verdict(dut, corner, workdir, f_hz, a))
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


def sensitivity_curve(dut: bench.Dut, corner: sim.Corner, workdir: Path, freqs_hz: list[float], a_lo: float,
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
