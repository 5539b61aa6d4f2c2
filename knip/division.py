"""The one decision of the project on whether a waveform divides its input by 2, and on whether a circuit
with no input oscillates by itself. Every bench (the shared divider bench, the row bench, the Liberty
benches' min_period, the model checks) and every figure check of CI judges through it.

Division is judged on one edge of the output only, the rising crossing of v (Q - QB, or Q - VDD/2), so
a duty cycle away from 50 % costs nothing: over the counted window of N input periods (N even) the
output must

* swing at least `floor_v` peak to peak (a real swing);
* keep one phase against the input: the rising crossings taken modulo the input period T concentrate,
  |mean(exp(2 pi i x / T))| >= LOCK (a free-running oscillation near half the input rate drifts through
  every phase);
* cross rising exactly N / 2 times, the window's edges placed half a period away from the crossings'
  phase so that no crossing sits on an edge (a delay near a whole period cannot be miscounted);
* cross every 2T within INTERVAL_TOLERANCE.

Rising crossings are counted with hysteresis (armed below -HYSTERESIS x floor), so ringing around zero is
one crossing, not three."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

# Every bench runs SETTLE_CYCLES input periods before the COUNT_CYCLES it counts (and one more as slack):
# near its edge a divider takes many periods to lock from its start (tspc_div2 at 4.7 GHz, typ, did not
# within 8 and did within 36)
SETTLE_CYCLES = 20
COUNT_CYCLES = 16               # even: whole output periods
LOCK = 0.9
INTERVAL_TOLERANCE = 0.10       # of the 2T between rising output crossings
HYSTERESIS = 0.25               # of the swing floor
# A self-oscillation is reported when the output, with no input swing, swings at least SO_SWING x VDD
# and completes at least SO_PERIODS periods in the window looked at; below that the run states a bound:
# no oscillation above SO_PERIODS / window.
SO_SWING = 0.1
SO_PERIODS = 20


@dataclass(frozen=True)
class Verdict:
    divides: bool
    reason: str = ""            # the gate that failed: swing, lock, count or interval (empty when it divides)
    detail: str = ""

    def __bool__(self) -> bool:
        return self.divides


def rising_crossings(t: np.ndarray, v: np.ndarray, hysteresis: float) -> np.ndarray:
    """Times where v rises through 0, each counted once the signal has been below -hysteresis since the
    last one (linear interpolation between samples)."""
    out, armed = [], False
    below = v < -hysteresis
    for i in range(len(v) - 1):
        if below[i]:
            armed = True
        if armed and v[i] < 0 <= v[i + 1]:
            out.append(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            armed = False
    return np.array(out)


def _phase(x: np.ndarray, period: float) -> tuple[float, float]:
    """(mean phase in [0, period), concentration in [0, 1]) of times x modulo period."""
    z = np.mean(np.exp(2j * np.pi * x / period))
    return float((np.angle(z) % (2 * np.pi)) / (2 * np.pi) * period), float(abs(z))


def judge(t: np.ndarray, v: np.ndarray, f_in: float, *, floor_v: float, count_cycles: int) -> Verdict:
    """Does v divide an input of f_in by 2 over its last count_cycles + 1 input periods?"""
    if count_cycles % 2:
        raise ValueError(f"count_cycles must be even (whole output periods), not {count_cycles}")
    period = 1 / f_in
    t_end = float(t[-1])
    region = t >= t_end - (count_cycles + 1) * period
    if t[0] > t_end - (count_cycles + 1) * period:
        raise ValueError(f"the waveform is {t_end - t[0]:.3g} s long, shorter than {count_cycles + 1} input periods")
    swing = float(np.ptp(v[region]))
    if swing < floor_v:
        return Verdict(False, "swing", f"{swing:.4g} V p-p < {floor_v:.4g} V")
    # crossings found from one period earlier, so that the first one of the region is armed
    t_start = t_end - (count_cycles + 1) * period
    lead = t >= t_start - period
    x = rising_crossings(t[lead], v[lead], HYSTERESIS * floor_v)
    x = x[x >= t_start]
    if len(x) < 2:
        return Verdict(False, "count", f"{len(x)} rising crossings")
    psi, lock = _phase(x, period)
    if lock < LOCK:
        return Verdict(False, "lock", f"phase concentration {lock:.3f} < {LOCK}")
    t_e = t_end - ((t_end - psi - period / 2) % period)
    counted = x[(x >= t_e - count_cycles * period) & (x < t_e)]
    if len(counted) != count_cycles // 2:
        return Verdict(False, "count", f"{len(counted)} rising crossings in {count_cycles} input periods, "
                                       f"not {count_cycles // 2}")
    gaps = np.diff(x)
    worst = float(np.max(np.abs(gaps - 2 * period))) / (2 * period)
    if worst > INTERVAL_TOLERANCE:
        return Verdict(False, "interval", f"a rising-to-rising interval {worst:.1%} off 2T")
    return Verdict(True)


def clock_to_q_s(t: np.ndarray, v: np.ndarray, f_in: float, count_cycles: int, hysteresis: float) -> float:
    """Delay from the rising input crossing (at k / f_in) to the output crossing that follows: the mean of
    the rising and the falling output crossings' phases modulo T, each taken on its own (a duty cycle away
    from 50 % moves the two apart, not their mean)."""
    period = 1 / f_in
    m = t >= t[-1] - count_cycles * period
    rise = rising_crossings(t[m], v[m], hysteresis)
    fall = rising_crossings(t[m], -v[m], hysteresis)
    if len(rise) < 2 or len(fall) < 2:
        raise ValueError("the output does not toggle: no clock-to-Q delay")
    psi_r, _ = _phase(rise, period)
    psi_f, _ = _phase(fall, period)
    psi_f = psi_r + ((psi_f - psi_r + period / 2) % period - period / 2)
    return ((psi_r + psi_f) / 2) % period


@dataclass(frozen=True)
class Oscillation:
    f_hz: float | None          # output frequency; None when none was seen
    bound_hz: float             # the run sees any oscillation at or above this (SO_PERIODS in the window)
    detail: str = ""


def oscillation(t: np.ndarray, v: np.ndarray, vdd: float, window_s: float) -> Oscillation:
    """A free oscillation of v over the last window_s of a run with no input swing."""
    m = t >= t[-1] - window_s
    tw, vw = t[m], v[m] - np.mean(v[m])
    bound = SO_PERIODS / window_s
    swing = float(np.ptp(vw))
    if swing < SO_SWING * vdd:
        return Oscillation(None, bound, f"swing {swing:.4g} V < {SO_SWING * vdd:.4g} V")
    x = rising_crossings(tw, vw, HYSTERESIS * SO_SWING * vdd)
    if len(x) - 1 < SO_PERIODS:
        return Oscillation(None, bound, f"{max(len(x) - 1, 0)} periods < {SO_PERIODS}")
    return Oscillation(float((len(x) - 1) / (x[-1] - x[0])), bound)

