"""Every committed figure of reports/measurements.json held to simulations of its own, at bracket points
around it (never the characterisation's searches run again): tight enough to catch a figure doubled or
halved, the typ and slow figures exchanged, a band's edges exchanged, a delay taken from the other clock
edge.

| figure | check (knip.division decides every run) |
|---|---|
| toggle_ghz | divides at 0.95x, not at 1.10x |
| toggle_limit division | at 1.03x it does not divide even at the decision's smallest swing |
| toggle_limit swing | at 1.03x the swing is below the floor while it divides at the smallest swing; toggle_division_ghz divides there at 0.95x, not at 1.10x |
| band200_min/max_ghz | divides at 1.05x the lower and 0.95x the upper edge; not at 0.90x the lower (unless a grid floor: divides there) nor 1.10x the upper |
| curve | every threshold within the search's range; every point run: a threshold divides at 1.05x and not at 1/1.25x (1.25: the curve's 15 % resolution with a margin); no threshold: no division at the largest amplitude |
| self_osc_ghz | a run at half the step, 25 of its periods long in its second half, finds it within 5 %; none stated: the rival's own run at twice the step finds none |
| i_ma, p_mw, swing_v, swing_se_v, delay_ps, energy_fj | the stated point rerun at half the step, within 5 % |
| area_um2 | the prBoundary of the GDS, read back with KLayout |
| conditions, ratios | supply, common mode, corner sections and temperature from the spec; ratios from the checked figures |
| ci.<machine>.minutes, <cell>.<corner>.liberty_cpu_s (runs of the project itself) | a positive number, naming in <key>_commit a commit of the history (HEAD or an ancestor) |
| row_* (square-clock row bench) | toggle as above; lowest rate: divides at 1.05x, not at 0.90x (a floor: divides there); energy at a time step capped at T/400, within 5 % |
| leak_hold_us, leak_hold_state, leak_watch_us (row cells) | decks of its own per state: every state's largest supply current stays under 2x its reading at the Liberty's read time, and Q holds, until 0.9x the hold; the stated state no longer holds at 1.1x it; none stated: every state holds to the watch's end |

`check(data)` returns one Finding per check; a figure that no check covers is itself a failing finding."""
from __future__ import annotations

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import bench, charz, division, divbench as B, kit, libbench, liberty, measurements as M, rowbench, sim, spec
from .kit import BUILD

WORK = BUILD / "figcheck"
TOGGLE_BELOW, TOGGLE_ABOVE = 0.95, 1.10
LIMIT_PAST = 1.03            # just past the characterisation's 2 % walk: what ends the range there
BAND_INSIDE, BAND_LOWER_OUT, BAND_UPPER_OUT = 0.05, 0.90, 1.10
CURVE_ABOVE, CURVE_BELOW = 1.05, 1.25
POINT_TOLERANCE = 0.05
SO_TOLERANCE = 0.05
FMIN_ABOVE, FMIN_BELOW = 1.05, 0.90
RATIO_TOLERANCE = 0.01


@dataclass(frozen=True)
class Finding:
    key: str            # the figure, <cell>.<corner>.<quantity>
    ok: bool
    what: str           # the check and what it found


def _within(value: float, target: float, tol: float) -> bool:
    return abs(value - target) <= tol * abs(target)


class RivalChecks:
    """Bracket checks of one rival at one corner, on its extracted netlist."""

    def __init__(self, name: str, corner: str, figures: dict):
        self.name, self.corner, self.f = name, corner, figures
        self.r, self.c = charz.rival(name), sim.corner(corner)
        self.dut = charz.dut_of(self.r)
        self.vdd = self.r.vdd * self.c.vdd_scale
        self.work = WORK / name / corner

    def key(self, q: str) -> str:
        return M.key(self.name, self.corner, q)

    def verdict(self, f_ghz: float, amp: float, floor: float = B.SWING_FLOOR) -> division.Verdict:
        return B.run_verdict(self.dut, self.c, self.work, f_ghz * 1e9, amp, floor)

    def steps(self, f_ghz: float) -> int:
        """Time steps per input period of a bench run at f_ghz: its cost, as every run counts the same cycles."""
        return round(1 / (f_ghz * 1e9 * B.step_s(self.dut, f_ghz * 1e9)))

    def runs(self, q: str, checks: list[tuple[float, float, bool, float]]) -> Finding:
        """Each (GHz, amplitude, must divide, floor) run; the finding fails on the first that disagrees, and
        needs every run to pass. The cheapest run goes first (runs of equal cost in the order given, the one
        more likely to decide first), so a failing finding stops as early and as cheaply as it can."""
        told = []
        for f_ghz, amp, want, floor in sorted(checks, key=lambda run: self.steps(run[0])):
            v = self.verdict(f_ghz, amp, floor)
            told.append(f"{f_ghz:.4g} GHz {amp * 1e3:.0f} mV floor {floor:g}: {'divides' if v else v.reason}")
            if bool(v) != want:
                return Finding(self.key(q), False, f"{self.f[q]}: expected {'division' if want else 'no division'} at "
                                                   + "; ".join(told))
        return Finding(self.key(q), True, "; ".join(told))

    def toggle(self) -> list[Finding]:
        f, amp, limit = self.f["toggle_ghz"], self.f["toggle_amp_v"], self.f["toggle_limit"]
        g = self.f["toggle_division_ghz"]
        hi, lo = B.SWING_FLOOR, B.DIVISION_FLOOR
        if limit == "none":         # it never divided at the stated amplitude: not at the grid's lowest point
            lowest = self.f["curve"][0][0]
            return [self.runs(q, [(lowest, amp, False, hi)]) for q in ("toggle_ghz", "toggle_limit")] + \
                [Finding(self.key("toggle_division_ghz"), g == f == 0, f"no rate stated: {f}, {g}")]
        if limit == "division":
            return [self.runs("toggle_ghz", [(TOGGLE_BELOW * f, amp, True, hi), (TOGGLE_ABOVE * f, amp, False, hi)]),
                    # just past the walk's last step it does not divide even at the smallest swing
                    self.runs("toggle_limit", [(LIMIT_PAST * f, amp, False, lo)]),
                    Finding(self.key("toggle_division_ghz"), g == f, f"{g} GHz equals toggle_ghz {f} (limit division)")]
        if limit != "swing":
            return [Finding(self.key("toggle_limit"), False, f"unknown limit {limit!r}")]
        past = LIMIT_PAST * f
        if g > f:
            v_hi, v_lo = self.verdict(past, amp, hi), self.verdict(past, amp, lo)     # one run, judged twice
            limit_found = Finding(self.key("toggle_limit"), v_hi.reason == "swing" and bool(v_lo),
                                  f"at {past:.4g} GHz: {v_hi.reason or 'divides'} at the swing floor, "
                                  f"{'divides' if v_lo else v_lo.reason} at the smallest swing; division goes on to {g} GHz")
        else:       # decided without the run: a swing limit is one that division goes on past
            limit_found = Finding(self.key("toggle_limit"), False, f"division stops at {g} GHz, not past toggle_ghz {f} GHz")
        return [self.runs("toggle_ghz", [(TOGGLE_BELOW * f, amp, True, hi), (TOGGLE_ABOVE * f, amp, False, hi)]),
                self.runs("toggle_division_ghz", [(TOGGLE_BELOW * g, amp, True, lo), (TOGGLE_ABOVE * g, amp, False, lo)]),
                limit_found]

    def band(self) -> list[Finding]:
        lo, hi, amp = self.f["band200_min_ghz"], self.f["band200_max_ghz"], spec.checks()["sensitivity_point_mv"] / 1e3
        if lo is None or hi is None:
            best = min((p for p in self.f["curve"] if p[1] is not None), key=lambda p: p[1], default=None)
            if best is None:
                return [Finding(self.key("band200_min_ghz"), True, "no band: no frequency divides at all (curve)")]
            return [self.runs("band200_min_ghz", [(best[0], amp, False, B.SWING_FLOOR)])]
        inside_lo = min(lo * (1 + BAND_INSIDE), math.sqrt(lo * hi))
        inside_hi = max(hi * (1 - BAND_INSIDE), math.sqrt(lo * hi))
        floor = self.f["band200_min_on_grid_floor"]
        grid_floor = min(g for g in self.r.grid_ghz)
        on_floor = Finding(self.key("band200_min_on_grid_floor"), floor == (lo <= grid_floor),
                           f"lower edge {lo} GHz against the grid's lowest point {grid_floor} GHz")
        low = [(inside_lo, amp, True, B.SWING_FLOOR)] + ([(lo, amp, True, B.SWING_FLOOR)] if floor else
                                                          [(BAND_LOWER_OUT * lo, amp, False, B.SWING_FLOOR)])
        return [self.runs("band200_min_ghz", low), on_floor,
                self.runs("band200_max_ghz", [(inside_hi, amp, True, B.SWING_FLOOR), (BAND_UPPER_OUT * hi, amp, False, B.SWING_FLOOR)])]

    def curve(self) -> list[Finding]:
        """Every threshold within the search's range, and every point run: a threshold divides at 1.05x and
        not at 1/1.25x; a frequency with none does not divide at the largest amplitude."""
        finite = [p for p in self.f["curve"] if p[1] is not None]
        outside = [p for p in finite if not charz.A_LO <= p[1] <= self.r.a_max]
        if outside:
            return [Finding(self.key("curve"), False, f"thresholds outside the search's {charz.A_LO}-{self.r.a_max} V: {outside}")]
        runs = []
        for f_ghz, a in self.f["curve"]:
            if a is None:
                runs.append((f_ghz, self.r.a_max, False, B.SWING_FLOOR))
            else:
                runs.append((f_ghz, min(a * CURVE_ABOVE, self.r.a_max), True, B.SWING_FLOOR))
                if a / CURVE_BELOW >= charz.A_LO:
                    runs.append((f_ghz, a / CURVE_BELOW, False, B.SWING_FLOOR))
        return [self.runs("curve", runs)]

    def self_oscillation(self) -> list[Finding]:
        """A stated oscillation found again at half the step, in a run whose second half holds SO_PERIODS + 5
        of its periods; none stated: none found in the rival's own run length at twice the step."""
        stated, bound = self.f["self_osc_ghz"], self.f["self_osc_bound_ghz"]
        if stated is None:
            run_s, step = self.r.so_run_ns * 1e-9, 2 * self.r.so_step_s
        else:
            run_s, step = 2 * (division.SO_PERIODS + 5) / (stated * 1e9), self.r.so_step_s / 2
        osc = B.self_oscillation(self.dut, self.c, self.work, run_s, step)
        seen = None if osc.f_hz is None else osc.f_hz / 1e9
        told = (f"stated {stated} GHz (none above {bound}), found {seen} GHz in {run_s * 1e9:.3g} ns at a "
                f"{step * 1e12:g} ps step ({osc.detail or 'oscillates'})")
        ok = (seen is None) if stated is None else (seen is not None and _within(seen, stated, SO_TOLERANCE))
        own_bound = division.SO_PERIODS / (self.r.so_run_ns * 1e-9 / 2) / 1e9
        return [Finding(self.key("self_osc_ghz"), ok, told),
                Finding(self.key("self_osc_bound_ghz"), _within(bound, own_bound, 1e-3),
                        f"stated {bound} GHz: {division.SO_PERIODS} periods in half of the rival's {self.r.so_run_ns:g} ns run"),
                Finding(self.key("self_osc_sense"), self.f["self_osc_sense"] == "output", "the output's frequency")]

    def point(self) -> list[Finding]:
        f = self.f["point_ghz"] * 1e9
        w = B.simulate(self.dut, self.c, self.work, f, self.f["point_amp_v"], step_scale=0.5)
        verdict = B.divides(w, f, self.vdd)
        swing_se, swing_diff = B.swing(w, f)
        p_mw = w.i_vdd_avg * self.vdd * 1e3
        found = {"i_ma": w.i_vdd_avg * 1e3, "p_mw": p_mw, "swing_se_v": swing_se, "swing_v": swing_diff,
                 "energy_fj": B.energy_per_output_cycle_fj(w, f, self.vdd)}
        out = [Finding(self.key(q), _within(v, self.f[q], POINT_TOLERANCE),
                       f"stated {self.f[q]}, {v:.4g} at {f / 1e9:g} GHz, half the step") for q, v in found.items()]
        if self.f["delay_ps"] is None:
            out.append(Finding(self.key("delay_ps"), not verdict, f"no delay stated; the point {'divides' if verdict else 'does not divide'}"))
        else:
            d = B.clock_to_q_s(w, f, self.vdd) * 1e12 if verdict else None
            out.append(Finding(self.key("delay_ps"), d is not None and _within(d, self.f["delay_ps"], POINT_TOLERANCE),
                               f"stated {self.f['delay_ps']} ps, {d} ps at half the step ({verdict.reason or 'divides'})"))
        for q, want in (("point_amp_v", self.r.toggle_amp), ("toggle_amp_v", self.r.toggle_amp)):
            out.append(Finding(self.key(q), self.f[q] == want, f"the rival's stated amplitude {want} V"))
        out.append(Finding(self.key("point_ghz"), bool(verdict), f"the stated point divides ({verdict.reason or 'yes'})"))
        return out

    def conditions(self, area: float) -> list[Finding]:
        c = self.c
        want = {"vdd_v": round(self.vdd, 4), "ck_dc_v": round(self.r.ck_dc * c.vdd_scale, 4),
                "corner_libs": f"{c.mos} / {c.hbt} / {c.res}", "temp_c": c.temp_c, "family": self.r.family,
                "extractor": self.dut.extractor}
        out = [Finding(self.key(q), self.f[q] == v, f"stated {self.f[q]!r}, the spec and the rival give {v!r}")
               for q, v in want.items()]
        out.append(Finding(self.key("area_um2"), _within(self.f["area_um2"], area, 1e-3),
                           f"stated {self.f['area_um2']} um2, prBoundary {area:.3f} um2"))
        ts = self.f["timestep_check"]
        steady = (ts["divides"][0] == ts["divides"][1] and ts["divides_at_toggle"][0] == ts["divides_at_toggle"][1]
                  and _within(ts["i_ma"][1], ts["i_ma"][0], 0.01)
                  and abs(ts["swing_se_v"][1] - ts["swing_se_v"][0]) <= 0.02 * max(ts["swing_se_v"][0], 0.05)
                  and (ts["delay_ps"][0] is None) == (ts["delay_ps"][1] is None)
                  and (ts["delay_ps"][0] is None or abs(ts["delay_ps"][1] - ts["delay_ps"][0]) <= max(0.03 * ts["delay_ps"][0], 0.5)))
        out.append(Finding(self.key("timestep_check"), steady, f"step and half step: {ts}"))
        return out


def gds_area_um2(cell: str) -> float:
    """Area inside the prBoundary of a cell's GDS, read with KLayout (the kit flop from the kit's GDS)."""
    import klayout.db as kdb
    from . import catalog, layout
    from .rules import layer
    if cell == bench.KIT_FLOP:
        gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    else:
        gds = WORK / "gds" / f"{cell}.gds"
        layout.write_gds(catalog.entry(cell).build(), gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    lay, dt = layer("prBoundary.boundary")
    box = ly.cell(cell).bbox_per_layer(ly.layer(lay, dt))
    return box.width() * box.height() * ly.dbu ** 2


def ratio_findings(data: dict) -> list[Finding]:
    """toggle_ratio_to_baseline, ghz_per_mw and the row bench's ratio from the figures they divide."""
    base = spec.baseline()["name"]
    out = []
    for k, v in data.items():
        cell, corner, q = M.split(k)
        g = lambda q2, c2=cell: data.get(M.key(c2, corner, q2))
        if q == "toggle_ratio_to_baseline":
            want = g("toggle_ghz") / g("toggle_ghz", base)
        elif q == "row_toggle_ratio_to_baseline":
            want = g("row_toggle_ghz") / g("row_toggle_ghz", base)
        elif q == "ghz_per_mw":
            want = g("toggle_ghz") / g("p_mw") if g("toggle_ghz") else None
        else:
            continue
        ok = (v is None) if want is None else (v is not None and _within(v, want, RATIO_TOLERANCE))
        out.append(Finding(k, ok, f"stated {v}, the checked figures give {want}"))
    return out


def row_findings(name: str, corner: str, f: dict) -> list[Finding]:
    """The square-clock row bench's figures of one divider."""
    pvt, energy_hz = libbench.pvt(corner), rowbench.RATES_HZ[corner]
    dut = rowbench.duts()[name]
    work = WORK / "rowbench" / name / corner
    key = lambda q: M.key(name, corner, q)

    def runs(q: str, checks: list[tuple[float, bool]], slow: bool = False) -> Finding:
        told = []
        for f_hz, want in checks:
            tag = f"check_{f_hz:.6g}"
            got = libbench.slow_toggles(dut, pvt, f_hz, work, tag) if slow else libbench.toggles(dut, pvt, f_hz, work, tag)
            told.append(f"{f_hz / 1e9:.5g} GHz: {'divides' if got else 'no'}")
            if got != want:
                return Finding(key(q), False, f"{f[q]}: expected {'division' if want else 'none'} at " + "; ".join(told))
        return Finding(key(q), True, "; ".join(told))

    g = f["row_toggle_ghz"] * 1e9
    out = [runs("row_toggle_ghz", [(TOGGLE_BELOW * g, True), (TOGGLE_ABOVE * g, False)]),
           Finding(key("row_energy_at_ghz"), f["row_energy_at_ghz"] == energy_hz / 1e9, f"the bench's {energy_hz / 1e9} GHz")]
    fmin = f["row_fmin_khz"]
    if fmin is None:            # a static flop: it divides at the search's floor
        out.append(runs("row_fmin_khz", [(libbench.FMIN_FLOOR_HZ, True)], slow=True))
    elif f["row_fmin_on_floor"]:
        out.append(runs("row_fmin_khz", [(fmin * 1e3, True)], slow=True))
    else:
        out.append(runs("row_fmin_khz", [(FMIN_ABOVE * fmin * 1e3, True), (FMIN_BELOW * fmin * 1e3, False)], slow=True))
    out.append(Finding(key("row_fmin_on_floor"), f["row_fmin_on_floor"] == (fmin is not None and fmin * 1e3 <= libbench.FMIN_FLOOR_HZ),
                       f"lowest rate {fmin} kHz against the search floor"))
    period_ns = 1 / energy_hz * 1e9
    e = libbench.energy_per_output_cycle_pj(dut, pvt, energy_hz, work, max_step_ns=period_ns / 400) * 1e3
    out.append(Finding(key("row_energy_fj"), _within(e, f["row_energy_fj"], POINT_TOLERANCE),
                       f"stated {f['row_energy_fj']} fJ, {e:.4g} fJ at a step of T/400"))
    return out


# The row cells' leakage hold (knip.leakdrift), on decks of this module's own: each state set by its own
# stimulus, read by .meas under reltol LEAK_RELTOL with the step free up to a LEAK_STEPS-th of the run
LEAK_INSIDE, LEAK_PAST = 0.9, 1.1
LEAK_RELTOL, LEAK_STEPS = 1e-4, 8000


def _leak_run(dut: bench.Dut, pvt, state: dict[str, int], settle_ns: float, until_ns: float, work) -> dict | None:
    """The cell brought into `state` (tspc_dff: a CLK pulse captures D = Q, CLK stays at its level, then D
    moves; a divider: one pulse or two, whichever leaves Q), run until_ns past its last edge: the mean supply
    current over the LEAK_AVERAGE_NS before the Liberty's read time, the largest after it, and Q's extremes
    after it; None if no stimulus gives the state."""
    vdd = pvt.vdd_v
    ramp = libbench.FAST_SLEW_NS / 0.6
    for pulses in ([1] if dut.has_d else [1, 2]):
        edges = [t for k in range(pulses) for t in (1.0 + 2 * k * settle_ns, 1.0 + (2 * k + 1) * settle_ns)]
        if state["CLK"]:
            edges.pop()
        last = edges[-1] + (settle_ns if dut.has_d and state["D"] != state["Q"] else 0.0)
        level, clk = 0.0, ["0 0"]
        for t in edges:
            clk += [f"{t - ramp / 2:.4f}n {level * vdd:.4f}", f"{t + ramp / 2:.4f}n {(1 - level) * vdd:.4f}"]
            level = 1 - level
        src = {"CLK": f"PWL({' '.join(clk)})"}
        if dut.has_d:
            d0, d1 = state["Q"] * vdd, state["D"] * vdd
            src["D"] = f"PWL(0 {d0} {last - ramp / 2:.4f}n {d0} {last + ramp / 2:.4f}n {d1})"
        net = {p: f"n{p.lower()}" for p in dut.ports}
        net.update(VDD="nvdd", VSS="0")
        body = [f"Vs nvdd 0 {vdd}", *(f"V{p} {net[p]} 0 {text}" for p, text in src.items()),
                "Cq nq 0 1f", "Cqb nqb 0 1f", f"X1 {' '.join(net[p] for p in dut.ports)} {dut.subckt}"]
        read, stop = last + libbench.LEAK_READ_NS, last + until_ns
        meas = [f"i_read AVG i(Vs) FROM={read - libbench.LEAK_AVERAGE_NS:.3f}n TO={read:.3f}n",
                f"i_most MIN i(Vs) FROM={read:.3f}n TO={stop:.3f}n",
                f"q_min MIN v(nq) FROM={read:.3f}n TO={stop:.3f}n", f"q_max MAX v(nq) FROM={read:.3f}n TO={stop:.3f}n",
                f"q_read FIND v(nq) AT={read:.3f}n"]
        tag = f"leak_{'_'.join(f'{k}{v}' for k, v in state.items())}_{until_ns:.0f}_{pulses}"
        log = sim.run(sim.deck(f"figcheck leak {dut.name} {tag}", pvt.corner, "\n".join(body), includes=[dut.netlist],
                               control=f"tran 1n {stop:.3f}n 0 {stop / LEAK_STEPS:.4f}n\n"
                                       + "\n".join(f"meas tran {m}" for m in meas),
                               options=(f"reltol={LEAK_RELTOL:g}",)), work / tag, tag)
        m = sim.measurements(log, ["i_read", "i_most", "q_min", "q_max", "q_read"])
        if (m["q_read"] > vdd / 2) == bool(state["Q"]):
            # Vs delivers a negative current: the largest draw is its minimum
            return {"read": -m["i_read"], "most": -m["i_most"],
                    "q_kept": (m["q_min"] > vdd / 2) if state["Q"] else (m["q_max"] < vdd / 2)}
    return None


def leak_findings(cell: str, corner: str, f: dict) -> list[Finding]:
    """The leakage hold of a row cell: every state holds (its largest supply current under DRIFT_LIMIT x its
    reading, Q kept) until LEAK_INSIDE x the stated hold, and the stated state no longer holds at LEAK_PAST x it;
    none stated: every state holds to the watch's end."""
    pvt, dut = libbench.pvt(corner), bench.extracted(cell)
    work = WORK / "leakdrift" / cell / corner
    key = lambda q: M.key(cell, corner, q)
    watch_ns = libbench.LEAK_WATCH_NS
    settle = liberty.settling(dut, pvt, work, 1).at(liberty.LOADS_PF[0])
    hold_ns = None if f["leak_hold_us"] is None else f["leak_hold_us"] * 1e3
    states = {liberty.when(s): s for s in libbench.leakage_states(dut)}
    holds = lambda r: r is not None and r["q_kept"] and r["most"] <= libbench.DRIFT_LIMIT * r["read"]
    told, ok = [], True
    for when, state in states.items():
        inside = watch_ns if hold_ns is None else LEAK_INSIDE * hold_ns
        r = _leak_run(dut, pvt, state, settle, inside, work)
        told.append(f"{when} holds to {inside / 1e3:.3g} us: {holds(r)}")
        ok &= holds(r)
        if when == f["leak_hold_state"] and hold_ns is not None:
            past = _leak_run(dut, pvt, state, settle, LEAK_PAST * hold_ns, work)
            told.append(f"{when} holds to {LEAK_PAST * hold_ns / 1e3:.3g} us: {holds(past)}")
            ok &= not holds(past)
    stated_state = (f["leak_hold_state"] is None) if hold_ns is None else f["leak_hold_state"] in states
    return [Finding(key("leak_hold_us"), ok, f"stated {f['leak_hold_us']} us ({f['leak_hold_state']}): " + "; ".join(told)),
            Finding(key("leak_hold_state"), ok and stated_state, f"stated {f['leak_hold_state']!r}"),
            Finding(key("leak_watch_us"), f["leak_watch_us"] == watch_ns / 1e3, f"stated {f['leak_watch_us']}, "
                    f"the bench watches {watch_ns / 1e3:g} us")]


RIVAL_CHECKS = ("toggle", "band", "curve", "self_oscillation", "point")


# Figures of a run of the project itself, not of a circuit: CI's wall time (ci.<machine>.minutes) and a
# characterisation's CPU time (<cell>.<corner>.liberty_cpu_s). No simulation can repeat them; each names, in
# <key>_commit, the commit it measured.
RUN_RECORDS = ("minutes", "liberty_cpu_s")


def _in_history(commit) -> tuple[bool, str]:
    """Is `commit` a commit hash of this repository's history (HEAD or an ancestor)? A git that cannot
    tell is a failure, never a pass."""
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        return False, f"{commit!r} is no commit hash"
    try:
        r = subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], cwd=kit.ROOT,
                           capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        return False, f"git could not tell whether {commit} is in the history: {e}"
    if r.returncode == 0:
        return True, f"{commit} is in the history"
    if r.returncode == 1:
        return False, f"{commit} is not an ancestor of HEAD"
    return False, f"git could not tell whether {commit} is in the history: {r.stderr.strip()}"


def run_record_findings(data: dict) -> list[Finding]:
    """Each run record is a positive number and names a commit of the history; its commit key is covered
    with it."""
    out = []
    for k, v in data.items():
        if M.split(k)[2] not in RUN_RECORDS:
            continue
        commit = data.get(f"{k}_commit")
        positive = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
        known, why = _in_history(commit)
        out += [Finding(k, positive and known, f"stated {v!r} (a positive number), measured at {why}"),
                Finding(f"{k}_commit", known, why)]
    return out


def check(data: dict) -> list[Finding]:
    """Every check of every figure in `data` (a flat measurements object), run side by side. A figure that
    no check looked at is a failing finding."""
    groups = M.by_cell_corner(data)
    rivals = [(cell, corner) for cell, corner in groups if cell in charz.RIVALS and "toggle_ghz" in groups[(cell, corner)]]
    jobs = [(cell, corner, kind) for cell, corner in rivals for kind in RIVAL_CHECKS]
    jobs += [(cell, corner, "row") for (cell, corner), f in groups.items() if any(q.startswith("row_") for q in f)]
    jobs += [(cell, corner, "leak") for (cell, corner), f in groups.items() if "leak_hold_us" in f]
    cells = sorted({charz.rival(cell).cell for cell, _ in rivals})

    def run(job) -> list[Finding]:
        cell, corner, kind = job
        f = groups[(cell, corner)]
        if kind in ("row", "leak"):
            return (row_findings if kind == "row" else leak_findings)(cell, corner, f)
        return getattr(RivalChecks(cell, corner, f), kind)()

    with ThreadPoolExecutor(max_workers=max(1, kit.job_slots())) as pool:     # the job slots bound ngspice
        found = [x for batch in pool.map(run, jobs) for x in batch]
        areas = dict(zip(cells, pool.map(gds_area_um2, cells)))
    for cell, corner in rivals:
        found += RivalChecks(cell, corner, groups[(cell, corner)]).conditions(areas[charz.rival(cell).cell])
    found += ratio_findings(data) + run_record_findings(data)
    looked = {x.key for x in found}
    return found + [Finding(k, False, "no check covers this figure") for k in data if k not in looked]
