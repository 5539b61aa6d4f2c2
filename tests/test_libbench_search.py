"""The Liberty benches' searches on made-up curves (no simulator): each answers a fake transient with the
value the curve gives, so what is tested is the search itself — where it lands, from which start, with how
many probes, and that its bound on the count is an error, never a value. The settling time takes the
slower of two edges whichever comes first."""
import math

import numpy as np
import pytest

from knip import libbench as B, sim
from knip.bench import Wave


class FakeDut:
    name = "made_up"
    has_d = False


def run(search):
    """Drive a search whose fake transients are their own answers."""
    asks, probes = next(search), 0
    try:
        while True:
            probes += len(asks)
            asks = search.send(list(asks))
    except StopIteration as done:
        return done.value, probes


REF = 0.1


def pushout_curve(x0_ns: float, tau_ns: float = 0.01, cliff_ns: float = -math.inf):
    """CLK -> Q against the D offset: REF plus a push-out growing exponentially as D nears the edge, no
    capture below the cliff."""
    return lambda x: None if x < cliff_ns else REF + 0.5 * REF * math.exp(-(x - x0_ns) / tau_ns)


def fake_capture(curve, cliffs=None):
    """The push-out curve in every case; `cliffs` {CaptureCase: offset}: no capture below it in that case."""
    def capture(dut, pvt, d_slew, clk_slew, d_rises, hold, offset_ns, settle_ns, case=B.CaptureCase()):
        (offset,) = yield [offset_ns]
        return None if cliffs and offset < cliffs.get(case, -math.inf) else curve(offset)
    return capture


def root(x0_ns, tau_ns=0.01, pushout=B.PUSHOUT):
    return x0_ns - tau_ns * math.log(pushout / 0.5)


def point(guess, step, pushout=B.PUSHOUT):
    return B._constraint_point(FakeDut(), None, 0.1, 0.1, True, False, REF, pushout, guess, step, 1.0, "made up")


@pytest.mark.parametrize("guess", [-0.2, 0.0, 0.03, 0.3])
def test_setup_lands_on_the_pushout_from_either_side(monkeypatch, guess):
    monkeypatch.setattr(B, "_capture", fake_capture(pushout_curve(0.05)))
    value, probes = run(point(guess, B.SEED_STEP_NS))
    assert abs(value - root(0.05)) <= B.RESOLUTION_NS, (value, root(0.05))
    assert probes <= B.SEARCH_PROBES


def test_a_good_guess_costs_few_probes(monkeypatch):
    monkeypatch.setattr(B, "_capture", fake_capture(pushout_curve(0.05)))
    value, probes = run(point(root(0.05) + 0.002, B.STEP_NS))
    assert abs(value - root(0.05)) <= B.RESOLUTION_NS and probes <= 4


def test_a_cliff_before_the_pushout_gives_its_passing_side_and_the_margin(monkeypatch):
    cliff = root(0.05) + 0.01           # capture is lost before CLK -> Q has grown by 20 %
    monkeypatch.setattr(B, "_capture", fake_capture(pushout_curve(0.05, cliff_ns=cliff)))
    value, probes = run(point(0.0, B.SEED_STEP_NS))
    assert cliff + B.CLIFF_MARGIN_NS <= value <= cliff + B.CLIFF_MARGIN_NS + B.RESOLUTION_NS
    assert probes <= B.SEARCH_PROBES * len(B.capture_cases(False))     # each case's probes have their bound


@pytest.mark.parametrize("cliff_below_ns", [0.0002, 0.0006, 0.0009, 0.0011, 0.003])
def test_the_constraint_is_the_later_of_the_pushout_and_the_cliff_plus_margin(monkeypatch, cliff_below_ns):
    """The push-out point and the capture boundary in both orders: a cliff more than the margin below the
    push-out point leaves the point; a nearer one moves the constraint to the cliff plus the margin."""
    cliff = root(0.05) - cliff_below_ns
    monkeypatch.setattr(B, "_capture", fake_capture(pushout_curve(0.05, cliff_ns=cliff)))
    value, _ = run(point(0.0, B.SEED_STEP_NS))
    want = max(root(0.05), cliff + B.CLIFF_MARGIN_NS)
    assert want - B.RESOLUTION_NS <= value <= want + B.RESOLUTION_NS, (value, want)
    assert value >= cliff + B.CLIFF_MARGIN_NS


@pytest.mark.parametrize("hold", [False, True])
@pytest.mark.parametrize("above_ns", [-0.003, 0.0005, 0.02])
def test_a_cliff_of_another_case_moves_the_constraint(monkeypatch, hold, above_ns):
    """Every case the edge can meet must capture: another case's boundary above the push-out point (or within
    the margin below it) sets the constraint, in every position of the cases."""
    for other in B.capture_cases(hold)[1:]:
        cliff = root(0.05) + above_ns
        monkeypatch.setattr(B, "_capture", fake_capture(pushout_curve(0.05), {other: cliff}))
        search = B._constraint_point(FakeDut(), None, 0.1, 0.1, True, hold, REF, B.PUSHOUT, 0.0, B.SEED_STEP_NS,
                                     1.0, "made up")
        value, _ = run(search)
        want = max(root(0.05), cliff + B.CLIFF_MARGIN_NS)
        assert want - B.RESOLUTION_NS <= value <= want + B.RESOLUTION_NS, (other, value, want)
        assert value >= cliff + B.CLIFF_MARGIN_NS


def test_every_case_an_edge_can_meet_is_tried():
    assert set(B.capture_cases(True)) == {B.CaptureCase(e, s) for e in (False, True) for s in (False, True)}
    assert set(B.capture_cases(False)) == {B.CaptureCase(True, s) for s in (False, True)}


def test_no_boundary_within_the_probe_bound_is_an_error(monkeypatch):
    monkeypatch.setattr(B, "_capture", fake_capture(lambda x: None))      # never captures
    with pytest.raises(sim.SimError, match="no boundary"):
        run(point(0.0, B.STEP_NS))


def fake_pulse(w_min_ns):
    """Every state works from w_min_ns, or from w_min_ns[state] (a dict by PulseState)."""
    def works(dut, pvt, slew_ns, width_ns, high, settle_ns, state):
        (width,) = yield [width_ns]
        return width >= (w_min_ns[state] if isinstance(w_min_ns, dict) else w_min_ns)
    return works


STATE = B.PulseState(1)


@pytest.mark.parametrize("guess", [None, (0.05, 0.001), (0.2, 0.001)])
def test_pulse_width_lands_on_the_narrowest_that_works(monkeypatch, guess):
    monkeypatch.setattr(B, "_pulse_works", fake_pulse(0.0871))
    value, probes = run(B.min_pulse_width(FakeDut(), None, 0.02, True, 1.0, STATE, guess))
    assert 0.0871 - 5e-5 <= value <= 0.0871 + B.MPW_RESOLUTION_NS
    assert probes <= B.MPW_PROBES


def test_a_pulse_no_wider_than_its_ramp_is_the_ramp(monkeypatch):
    monkeypatch.setattr(B, "_pulse_works", fake_pulse(0.0))
    value, probes = run(B.min_pulse_width(FakeDut(), None, 0.3, True, 1.0, STATE))
    assert value == round(B.ramp_ns(0.3), 4) and probes == 1


def test_a_pulse_that_never_works_is_an_error(monkeypatch):
    monkeypatch.setattr(B, "_pulse_works", fake_pulse(math.inf))
    with pytest.raises(sim.SimError, match="no boundary"):
        run(B.min_pulse_width(FakeDut(), None, 0.02, True, 1.0, STATE))


class FakeFlop(FakeDut):
    has_d = True


@pytest.mark.parametrize("dut", [FakeDut(), FakeFlop()])
def test_every_state_a_pulse_meets_is_tried(dut):
    states = B.pulse_states(dut)
    if dut.has_d:     # capture 1 over 0, 0 over 1, and hold either; before a long and a short phase
        assert sorted((s.q, s.d, s.short) for s in states) == sorted(
            (q, d, short) for q in (0, 1) for d in (0, 1) for short in (False, True))
    else:             # one and two full cycles before the pulse: opposite states
        assert sorted((s.cycles, s.short) for s in states) == [(1, False), (1, True), (2, False), (2, True)]


@pytest.mark.parametrize("dut", [FakeDut(), FakeFlop()])
@pytest.mark.parametrize("widest", [0, -1])
def test_the_pulse_width_is_the_widest_state_s(monkeypatch, dut, widest):
    """Unequal states in both orders: the table's width is the worst (widest) state's, wherever it stands."""
    states = B.pulse_states(dut)
    need = {s: 0.05 for s in states}
    need[states[widest]] = 0.0871
    monkeypatch.setattr(B, "_pulse_works", fake_pulse(need))
    value, _ = run(B.worst_pulse_width(dut, None, 0.02, True, 1.0))
    assert 0.0871 - 5e-5 <= value <= 0.0871 + B.MPW_RESOLUTION_NS


def test_together_returns_each_search_its_own_answers():
    def counter(n, tag):
        got = []
        for k in range(n):
            (x,) = yield [(tag, k)]
            got.append(x)
        return got
    value, probes = run(B.together([counter(3, "a"), counter(1, "b"), counter(2, "c")]))
    assert value == [[("a", 0), ("a", 1), ("a", 2)], [("b", 0)], [("c", 0), ("c", 1)]] and probes == 6


def test_the_guess_follows_the_plane_and_damps_the_edge_line():
    slews = (0.02, 0.1, 0.3)
    assert B._guess({}, 0, 0, slews) is None
    assert B._guess({(0, 0): 0.01}, 1, 0, slews) == (0.01, B.SEED_STEP_NS / 2)
    g, step = B._guess({(0, 0): 0.01, (1, 0): 0.03}, 2, 0, slews)
    assert g == pytest.approx(0.03 + B.EDGE_DAMPING * 0.02 * 0.2 / 0.08) and step == B.STEP_NS
    g, _ = B._guess({(0, 0): 0.01, (1, 0): 0.03, (0, 1): 0.0}, 1, 1, slews)
    assert g == pytest.approx(0.02)


# ---------------------------------------------------------------- the settling time

class FakePvt:
    vdd_v = 1.2


def settling_waves(taus_ns: list[float]):
    """The settling run's timeline with an edge current decaying with taus_ns[k] after edge k."""
    tl = B._edges_timeline(FakePvt(), B.FAST_SLEW_NS, B.SETTLE_PROBE_NS)
    t = np.linspace(0, tl.stop_ns(), 200001) * 1e-9
    i = np.full_like(t, 1e-9)
    for k, tau in zip([k for k, e in enumerate(tl.events) if e[3]], taus_ns):
        start = tl.window(k)[0] + B.ramp_ns(B.FAST_SLEW_NS)
        after = t >= start * 1e-9
        i[after] += 1e-4 * np.exp(-(t[after] * 1e9 - start) / tau)
    return Wave(t, {"Q": 0 * t}, 1.2, i_vdd=i, i_vss=i)


@pytest.mark.parametrize("taus", [[0.1, 0.3, 0.1], [0.3, 0.1, 0.1], [0.1, 0.1, 0.3]])
def test_settling_is_the_slowest_edge_wherever_it_stands(taus):
    search = B.settling(FakeDut(), FakePvt(), (0.001, 0.05))
    stimuli = next(search)
    with pytest.raises(StopIteration) as done:
        search.send([settling_waves(taus) for _ in stimuli])
    found = done.value.value
    want = 0.3 * math.log(1 / B.SETTLE_SHARE)
    assert found.ns[0] == pytest.approx(want, rel=0.02) and found.ns[1] == pytest.approx(want, rel=0.02)


def test_settling_interpolates_in_load_and_keeps_its_floor():
    s = B.Settling((0.001, 0.05), (0.2, 1.0))
    assert s.at(0.001) == pytest.approx(B.SETTLE_TIMES * 0.2)
    assert s.at(0.0255) == pytest.approx(B.SETTLE_TIMES * 0.6)
    assert B.Settling((0.001, 0.05), (0.01, 0.02)).at(0.001) == B.SETTLE_FLOOR_NS


def test_a_batch_of_two_shapes_is_refused():
    a = B.Stimulus({"CLK": B.dc(0.0)}, {"Q": 0.001}, 1.0)
    b = B.Stimulus({"CLK": B.dc(0.0)}, {"QB": 0.001}, 1.0)
    with pytest.raises(ValueError, match="one shape"):
        B.run_batch(None, None, "mixed", [a, b], None)


# ---------------------------------------------------------------- steady states of the CLK energies

def _script_states(script):
    """(edge, D, Q before, Q after, name) of every CLK edge of a tspc_dff CLK energy script, Q from 0."""
    d = q = 0
    edges = []
    for pin, level, name in script:
        if pin == "D":
            d = level
            continue
        before = q
        if level == 1:
            q = d
        edges.append(("rise" if level else "fall", d, before, q, name))
    return edges


def test_every_clk_energy_is_taken_in_its_steady_state():
    """Each measured rise follows a full cycle in its state (a rise and a fall with the same D and Q, the
    rise keeping Q); each measured fall follows a rise that kept Q; and each name says the state it is in."""
    edges = _script_states(B.DFF_CLOCK_SCRIPT)
    measured = [k for k, e in enumerate(edges) if e[4]]
    assert {edges[k][4] for k in measured} == {"rise !D&!Q", "fall !D&!Q", "rise D&Q", "fall D&Q", "fall !D&Q",
                                                "fall D&!Q"}
    for k in measured:
        edge, d, q_before, q_after, name = edges[k]
        assert name == f"{edge} {'' if d else '!'}D&{'' if q_after else '!'}Q", name
        assert q_before == q_after, f"{name} switches Q"
        rise_before = next(edges[j] for j in range(k - 1, -1, -1) if edges[j][0] == "rise")
        assert rise_before[2] == rise_before[3], f"{name} follows a rise that switched Q"
        if edge == "rise":
            cycle = edges[k - 2:k]
            assert [e[0] for e in cycle] == ["rise", "fall"] and all(e[1:4] == (d, q_before, q_after) for e in cycle), name


def test_a_clk_energy_right_after_q_switched_is_caught(monkeypatch):
    """The old script's order (a fall measured right after the rise that raised Q) fails the test above."""
    old = (("CLK", 1, ""), ("CLK", 0, ""), ("CLK", 1, "rise !D&!Q"), ("CLK", 0, "fall !D&!Q"), ("D", 1, ""),
           ("CLK", 1, ""), ("CLK", 0, "fall D&Q"), ("CLK", 1, "rise D&Q"), ("D", 0, ""), ("CLK", 0, "fall !D&Q"),
           ("CLK", 1, ""), ("D", 1, ""), ("CLK", 0, "fall D&!Q"), ("CLK", 1, ""))
    monkeypatch.setattr(B, "DFF_CLOCK_SCRIPT", old)
    with pytest.raises(AssertionError, match="fall D&Q follows a rise that switched Q"):
        test_every_clk_energy_is_taken_in_its_steady_state()


# ---------------------------------------------------------------- the leakage's shortest hold

@pytest.mark.parametrize("order", [1, -1])
def test_the_shortest_hold_is_the_least_wherever_it_stands(order):
    holds = dict(list({"!CLK&Q": 4200.0, "CLK&Q": None, "CLK&!Q": 2500.0, "!CLK&!Q": 9000.0}.items())[::order])
    assert B.shortest_hold(holds) == (2500.0, "CLK&!Q")


def test_every_state_holding_to_the_watch_is_none():
    assert B.shortest_hold({"CLK": None, "!CLK": None}) == (None, None)


def test_a_constraint_is_rounded_up_never_down():
    """A width or offset found on a finer grid than the file's is written at or above itself."""
    assert B._up(0.12341, 4) == 0.1235 and B._up(0.1234, 4) == 0.1234
    assert B._up(-0.057761, 5) == -0.05776 and B._up(-0.05776, 5) == -0.05776
