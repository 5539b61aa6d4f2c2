"""The one division decision (knip.division) and the bench helpers on it: every gate with a case just
inside that passes and one just past, on each side, that fails."""
import numpy as np
import pytest

from knip import bench, division as D, divbench as B, sim

F = 10e9
T = 1 / F
COUNT = D.COUNT_CYCLES
CYCLES = D.SETTLE_CYCLES + COUNT + 1
VDD = 1.2
FLOOR = B.SWING_FLOOR * VDD
PER_PERIOD = 400


def square(rises, falls, amp=0.3, t_end=CYCLES * T, edge=0.05 * T):
    """A two-level output rising at `rises` and falling at `falls` (times), with linear edges."""
    t = np.linspace(0, t_end, round(t_end / T * PER_PERIOD) + 1)
    events = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    v = np.full_like(t, -amp)
    level = -amp
    for x, sense in events:
        new = amp if sense > 0 else -amp
        ramp = np.clip((t - x) / edge + 0.5, 0, 1)
        v = np.where(t >= x - edge / 2, level + (new - level) * ramp, v)
        level = new
    return t, v


def divider(delay=0.3 * T, high=1.0, shift=None, extra=(), skip=(), amp=0.3):
    """Rising crossings every 2T at `delay` (+ shift[k] on the k-th), output high for `high` x T."""
    shift = shift or {}
    rises = [delay + 2 * k * T + shift.get(k, 0.0) for k in range(CYCLES // 2 + 1) if k not in skip]
    rises += list(extra)
    rises.sort()
    return square(rises, [r + high * T for r in rises], amp)


def judge(tv, floor=FLOOR):
    return D.judge(*tv, F, floor_v=floor, count_cycles=COUNT)


def test_a_divider_divides_whatever_its_duty_cycle():
    for high in (1.0, 0.851, 1.149, 0.6):
        assert judge(divider(high=high)), high


def test_a_delay_near_a_whole_period_is_counted_right():
    """CLK->Q between 0.75 T and T: the old row bench saw one crossing too many in its fixed window."""
    for delay in (0.76 * T, 0.99 * T, 1.01 * T, 1.7 * T):
        assert judge(divider(delay=delay)), delay


LAST = CYCLES // 2 - 2          # an output period inside the counted window


def test_one_rising_crossing_too_many_fails_on_the_count():
    v = judge(divider(extra=[0.3 * T + (2 * LAST + 1) * T]))
    assert not v and v.reason == "count", v


def test_one_rising_crossing_too_few_fails_on_the_count():
    v = judge(divider(skip={LAST}))
    assert not v and v.reason == "count", v


@pytest.mark.parametrize("off, divides", [(0.09, True), (0.11, False)])
def test_an_interval_just_over_the_tolerance_fails(off, divides):
    """One rising crossing moved by `off` x 2T: the intervals on both sides are off by that much."""
    v = judge(divider(shift={LAST: off * 2 * T}))
    assert bool(v) == divides and (divides or v.reason == "interval"), v


@pytest.mark.parametrize("concentration, divides", [(0.915, True), (0.885, False)])
def test_a_phase_just_under_the_lock_fails(concentration, divides):
    """Crossings alternately ahead and behind by the angle whose cosine is the concentration."""
    phi = np.arccos(concentration) / (2 * np.pi) * T
    v = judge(divider(shift={k: phi if k % 2 else -phi for k in range(CYCLES)}))
    assert bool(v) == divides and (divides or v.reason == "lock"), v


@pytest.mark.parametrize("scale, divides", [(1.01, True), (0.99, False)])
def test_a_swing_just_under_the_floor_fails(scale, divides):
    v = judge(divider(amp=scale * FLOOR / 2))
    assert bool(v) == divides and (divides or v.reason == "swing"), v


def test_following_the_input_is_not_division():
    rises = [0.3 * T + k * T for k in range(CYCLES + 1)]
    assert not judge(square(rises, [r + 0.5 * T for r in rises]))


def test_a_free_running_oscillation_near_half_the_rate_is_not_locked():
    rises = [0.3 * T + k * 2.14 * T for k in range(CYCLES)]
    v = judge(square(rises, [r + 1.07 * T for r in rises]))
    assert not v and v.reason == "lock", v


def test_ringing_around_zero_is_one_crossing():
    t, v = divider()
    ring = 0.2 * FLOOR * np.sin(2 * np.pi * t / (0.1 * T)) * (np.abs(v) < 0.05)
    assert judge((t, v + ring))


def test_clock_to_q_is_the_mean_of_both_output_edges_and_moves_half_a_period_with_the_other_edge():
    t, v = divider(delay=0.2 * T, high=1.2)       # falls 1.2 T after rising: 0.4 T after its clock edge
    assert D.clock_to_q_s(t, v, F, COUNT, FLOOR / 4) == pytest.approx(0.3 * T, abs=0.01 * T)
    t, v = divider(delay=0.7 * T, high=1.2)
    assert D.clock_to_q_s(t, v, F, COUNT, FLOOR / 4) == pytest.approx(0.8 * T, abs=0.01 * T)


def oscillator(f_out, amp, t_end):
    t = np.linspace(0, t_end, 200001)
    return t, amp * np.sin(2 * np.pi * f_out * t) + 0.6


@pytest.mark.parametrize("scale, seen", [(1.01, True), (0.99, False)])
def test_a_self_oscillation_just_under_the_swing_threshold_is_none(scale, seen):
    t, v = oscillator(2e9, scale * D.SO_SWING * VDD / 2, 40e-9)
    osc = D.oscillation(t, v, VDD, 20e-9)
    assert (osc.f_hz is not None) == seen, osc
    if seen:
        assert osc.f_hz == pytest.approx(2e9, rel=1e-3)


@pytest.mark.parametrize("periods, seen", [(D.SO_PERIODS + 0.5, True), (D.SO_PERIODS - 0.5, False)])
def test_a_self_oscillation_of_too_few_periods_in_the_window_is_none(periods, seen):
    window = 20e-9
    osc = D.oscillation(*oscillator(periods / window, 0.3, 2 * window), VDD, window)
    assert (osc.f_hz is not None) == seen, osc
    assert osc.bound_hz == pytest.approx(D.SO_PERIODS / window)


def test_an_odd_count_is_refused():
    with pytest.raises(ValueError, match="must be even"):
        D.judge(*divider(), F, floor_v=FLOOR, count_cycles=15)


def _model(tmp_path, delay_ps):
    path = tmp_path / "m.v"
    path.write_text("`timescale 1ps/1fs\nmodule m; specify\n    (CK => Q) = (%.1f, %.1f);\n  endspecify\nendmodule\n"
                    % (delay_ps, delay_ps))
    return path


def wave(delay):
    t, v = divider(delay=delay)
    return bench.Wave(t, {"Q": v + VDD / 2}, VDD)


def test_a_divider_on_its_models_edge_passes(tmp_path):
    from knip import modelcheck
    assert modelcheck.edge_problem(wave(23e-12), F, _model(tmp_path, 19.0), VDD) is None


def test_a_divider_toggling_on_the_other_edge_is_caught(tmp_path):
    """The same sequence once per period, but half a period after the model's edge."""
    from knip import modelcheck
    problem = modelcheck.edge_problem(wave(23e-12 + 0.5 / F), F, _model(tmp_path, 23.0), VDD)
    assert problem and "73.0 ps after the rising clock edge, the model's 23.0 ps" in problem


@pytest.mark.parametrize("f_from, f_limit, expected", [(100e9, 200e9, 100e9 * 1.02), (100e9, 103e9, 103e9),
                                                       (50e9, 10e9, 50e9 / 1.02 ** 2)])
def test_the_rate_edge_stops_at_the_first_failure_not_on_an_island(monkeypatch, f_from, f_limit, expected):
    """Divides from 47.2 to 104 GHz and again at 106-108 GHz: the walk from 100 GHz up ends below 104, the
    walk from 50 GHz down above 47.2, whatever lies beyond the first failure."""
    verdict = lambda f: D.Verdict(47.2e9 <= f < 104e9 or 106e9 <= f <= 108e9, "count")
    monkeypatch.setattr(B, "_divides_at", lambda *args: verdict)
    assert B.rate_edge(None, None, None, 0.4, f_from, f_limit).f_hz == pytest.approx(expected)


def test_the_rate_edge_needs_a_start_that_divides(monkeypatch):
    monkeypatch.setattr(B, "_divides_at", lambda *args: (lambda f: D.Verdict(False, "swing")))
    dut = bench.Dut("d", "", "d", {})
    with pytest.raises(ValueError, match="does not divide"):
        B.rate_edge(dut, sim.TYPICAL, None, 0.4, 10e9, 20e9)
