"""Channel router: clear errors on unroutable input, nothing drawn; pairs matched."""
import random

import pytest

from knip import router
from knip.rules import rule
from knip.template import TEMPLATE as T

Y = T.pin_y_um
X = T.column_x
# the pair limit, from the rule table (not from the router, whose own value is under test)
VIA_PITCH_UM = rule("V2.a") + rule("V2.b")


def test_pair_is_length_matched_with_equal_vias():
    terms = [router.Terminal("a", X(1), Y), router.Terminal("a", X(20), Y),
             router.Terminal("ab", X(2), Y), router.Terminal("ab", X(21), Y)]
    r = router.route(terms, pairs=[("a", "ab")], x_min=0.0, x_max=12 * T.width_quantum_um)
    assert r.mismatch_um(("a", "ab")) == 0.0
    assert r.nets["a"].vias == r.nets["ab"].vias > 0
    assert r.nets["a"].length_um > 19 * T.column_pitch_um


def test_reversed_pair_order_is_matched_too():
    terms = [router.Terminal("q", X(3), Y), router.Terminal("qb", X(4), Y),
             router.Terminal("q", X(15), Y), router.Terminal("qb", X(14), Y)]
    r = router.route(terms, pairs=[("q", "qb")], x_min=0.0, x_max=10 * T.width_quantum_um)
    assert abs(r.mismatch_um(("q", "qb"))) <= rule("V2.a") + rule("V2.b")


@pytest.mark.parametrize("reverse", [False, True])
def test_pair_gap_leaves_empty_tracks_between_true_and_complement(reverse):
    far = (15, 14) if reverse else (14, 15)
    terms = [router.Terminal("q", X(3), Y), router.Terminal("qb", X(4), Y),
             router.Terminal("q", X(far[0]), Y), router.Terminal("qb", X(far[1]), Y),
             router.Terminal("n", X(6), Y), router.Terminal("n", X(12), Y)]
    for gap in (1, 2, 3):
        r = router.route(terms, pairs=[("q", "qb")], x_min=0.0, x_max=10 * T.width_quantum_um, pair_gap_tracks=gap)
        tracks = r.nets["q"].track + r.nets["qb"].track
        # segment by segment along x (a crossover swaps the two tracks half way)
        distances = [abs(a - b) for a, b in zip(r.nets["q"].track, r.nets["qb"].track)]
        assert min(distances) == gap, (gap, tracks)
        assert all(k % gap == min(tracks) % gap for k in tracks)
        assert abs(r.mismatch_um(("q", "qb"))) <= rule("V2.a") + rule("V2.b")
        assert r.nets["q"].vias == r.nets["qb"].vias
    with pytest.raises(router.RouteError, match="pair_gap_tracks must be 1 or more"):
        router.route(terms, pairs=[("q", "qb")], x_min=0.0, x_max=10 * T.width_quantum_um, pair_gap_tracks=0)


def test_too_many_nets_names_the_net():
    terms = [router.Terminal(f"n{i}", X(2 * i), Y) for i in range(6)] + \
            [router.Terminal(f"n{i}", X(2 * i + 13), Y) for i in range(6)]
    with pytest.raises(router.RouteError, match=r"net n\d+: the channel's 3 tracks are full"):
        router.route(terms, x_min=0.0, x_max=14 * T.width_quantum_um, max_tracks=3)


def test_pin_off_track_is_refused():
    with pytest.raises(router.RouteError, match=r"net a: pin at x = 0\.82 um is off the Metal3 column grid"):
        router.route([router.Terminal("a", X(1) + 0.1, Y), router.Terminal("a", X(5), Y)], x_min=0.0, x_max=5.76)


def test_pin_off_the_pin_track_is_refused():
    with pytest.raises(router.RouteError, match=r"net a: pin at y = 11\.44 um is off the template's pin track"):
        router.route([router.Terminal("a", X(1), Y + 0.1), router.Terminal("a", X(5), Y)], x_min=0.0, x_max=5.76)
    # the pin track of a row higher up is where the channel above that row expects it
    row = 96
    r = router.route([router.Terminal("a", X(1), T.track_y(row) + Y), router.Terminal("a", X(5), T.track_y(row) + Y)],
                     x_min=0.0, x_max=5.76, channel_track0=row + T.height_tracks + 1)
    assert r.nets["a"].vias == 4
    with pytest.raises(router.RouteError, match="net a: pin at y = .* off the template's pin track"):
        router.route([router.Terminal("a", X(1), Y), router.Terminal("a", X(5), Y)],
                     x_min=0.0, x_max=5.76, channel_track0=row + T.height_tracks + 1)


def test_pair_split_across_sides_names_the_pair():
    terms = [router.Terminal("q", X(3), Y), router.Terminal("qb", X(4), Y),
             router.Terminal("q", 0, exit="left"), router.Terminal("qb", 0, exit="right")]
    with pytest.raises(router.RouteError, match="pair q/qb is split across sides"):
        router.route(terms, pairs=[("q", "qb")], x_min=0.0, x_max=5.76)


def test_two_nets_on_one_column_are_refused():
    terms = [router.Terminal("a", X(3), Y), router.Terminal("a", X(6), Y), router.Terminal("b", X(3), Y),
             router.Terminal("b", X(8), Y)]
    with pytest.raises(router.RouteError, match="nets a and b both have a pin on column 3"):
        router.route(terms, x_min=0.0, x_max=5.76)


def test_single_terminal_net_is_refused():
    with pytest.raises(router.RouteError, match="net lone has a single terminal"):
        router.route([router.Terminal("lone", X(3), Y)], x_min=0.0, x_max=5.76)


def _pair_pins(*columns: tuple[int, int], exit: str | None = None) -> list[router.Terminal]:
    """Pair q/qb with q at the first and qb at the second column of each (q, qb) tuple."""
    terms = [router.Terminal(net, X(c), Y) for cq, cqb in columns for net, c in (("q", cq), ("qb", cqb))]
    return terms + ([router.Terminal("q", 0.0, exit=exit), router.Terminal("qb", 0.0, exit=exit)] if exit else [])


# one input per way route() refuses, the late ones (after planning, after the shapes exist) included
UNROUTABLE = {
    "off the column grid": dict(terminals=[router.Terminal("a", X(1) + 0.1, Y), router.Terminal("a", X(5), Y)], x_max=5.76),
    "off the pin track": dict(terminals=[router.Terminal("a", X(1), Y + 0.1), router.Terminal("a", X(5), Y)], x_max=5.76),
    "tracks full": dict(terminals=[router.Terminal(f"n{i}", X(c), Y) for i in range(6) for c in (2 * i, 2 * i + 13)],
                        x_max=14 * T.width_quantum_um, max_tracks=3),
    "pair mismatch": dict(terminals=_pair_pins((0, 1), (2, 3)), pairs=[("q", "qb")], x_max=4 * T.column_pitch_um,
                          pair_gap_tracks=2),
    "pair vias": dict(terminals=_pair_pins((1, 2), (7, 8)) + [router.Terminal("q", X(13), Y)], pairs=[("q", "qb")],
                      x_max=8 * T.width_quantum_um),
}


@pytest.mark.parametrize("case", UNROUTABLE)
def test_failed_route_draws_nothing(case, monkeypatch):
    """route() hands out shapes only in a Routing, and a cell gets them only through router.rect/pin: on
    refusal neither may happen. The positive control proves the spies see a route that succeeds."""
    built, drawn = [], []
    real_routing = router.Routing
    monkeypatch.setattr(router, "Routing", lambda *a, **k: built.append(real_routing(*a, **k)) or built[-1])
    monkeypatch.setattr(router, "rect", lambda *a, **k: drawn.append(a))
    monkeypatch.setattr(router, "pin", lambda *a, **k: drawn.append(a))
    with pytest.raises(router.RouteError):
        router.route(x_min=0.0, **UNROUTABLE[case])
    assert built == [] and drawn == []
    router.route([router.Terminal("a", X(1), Y), router.Terminal("a", X(5), Y)], x_min=0.0, x_max=5.76).draw("cell")
    assert len(built) == 1 and len(drawn) == len(built[0].shapes) == 7


def test_unmatchable_pair_is_refused_naming_the_pair():
    # two pads each, an empty track between q and qb: whichever is on the upper track has branches
    # 2 x 0.84 um longer, and a 4-column channel has no room for a stub that long nor for a crossover
    with pytest.raises(router.RouteError, match=r"pair q/qb: .* differ by 1\.200 um, more than one via pitch \(0\.410 um\)"):
        router.route(_pair_pins((0, 1), (2, 3)), pairs=[("q", "qb")], x_min=0.0, x_max=4 * T.column_pitch_um,
                     pair_gap_tracks=2)


def test_pair_with_unequal_vias_is_refused_naming_the_pair():
    with pytest.raises(router.RouteError, match="pair q/qb: true and complement would have 6 and 4 vias"):
        router.route(**UNROUTABLE["pair vias"], x_min=0.0)


def test_stub_is_measured_from_the_short_trunk_end():
    # the audit's input: pads 5/6 and 0/1 in 8 columns left 0.84 um, because the balancing stub's room
    # was counted from the pair's last column (6), where it did not fit; the short trunk ends on 5
    for pins in (((5, 6), (0, 1)), ((0, 1), (5, 6)), ((6, 5), (1, 0))):
        r = router.route(_pair_pins(*pins), pairs=[("q", "qb")], x_min=0.0, x_max=8 * T.column_pitch_um)
        assert abs(r.mismatch_um(("q", "qb"))) <= VIA_PITCH_UM, (pins, r.report())
        assert r.nets["q"].vias == r.nets["qb"].vias
        assert all(0.0 <= s.x0 and s.x1 <= 8 * T.column_pitch_um for _l, s, _n in r.shapes), pins


def test_random_pairs_are_matched_or_refused_by_name():
    """Random adjacent-pad pairs (either order, edge exits, 1-3 tracks apart, narrow channels): every
    pair route() returns is within one via pitch with equal vias; every refusal names the pair."""
    rng = random.Random(5)
    routed, refused = 0, 0
    for _ in range(1000):
        n_cols = 2 * rng.randint(2, 12)
        starts = rng.sample(range(0, n_cols - 1, 2), k=min(rng.choice([2, 2, 3]), n_cols // 2))
        pins = [(c, c + 1) if rng.random() < 0.5 else (c + 1, c) for c in starts]
        terms = _pair_pins(*pins, exit=rng.choice([None, None, "left", "right"]))
        gap = rng.choice([1, 1, 2, 3])
        try:
            r = router.route(terms, pairs=[("q", "qb")], x_min=0.0, x_max=n_cols * T.column_pitch_um, pair_gap_tracks=gap)
        except router.RouteError as e:
            assert str(e).startswith("pair q/qb: "), (pins, gap, str(e))
            refused += 1
            continue
        assert abs(r.mismatch_um(("q", "qb"))) <= VIA_PITCH_UM + 1e-9, (pins, gap, r.report())
        assert r.nets["q"].vias == r.nets["qb"].vias, (pins, gap, r.report())
        routed += 1
    assert routed > 500 and refused > 0, (routed, refused)


def test_connectivity_check_catches_a_short_and_an_open():
    terms = [router.Terminal("a", X(1), Y), router.Terminal("a", X(5), Y)]
    r = router.route(terms, x_min=0.0, x_max=5.76)
    w, h = T.pin_pad
    pad = lambda c: router.Rect(round(X(c) - w / 2, 6), round(Y - h / 2, 6), round(X(c) + w / 2, 6), round(Y + h / 2, 6))
    assert router.connectivity_problems(r, {"s.A": ("a", pad(1)), "s.B": ("a", pad(5))}) == []
    assert router.connectivity_problems(r, {"s.A": ("a", pad(1)), "s.B": ("b", pad(5))}) == ["nets a and b are shorted"]
    assert "net a is drawn as 2 separate pieces" in router.connectivity_problems(
        r, {"s.A": ("a", pad(1)), "s.B": ("a", pad(5)), "s.C": ("a", pad(9))})


def test_channel_off_the_column_grid_is_refused():
    with pytest.raises(router.RouteError, match="not a whole number of 0.48 um columns"):
        router.route([router.Terminal("a", X(1), Y), router.Terminal("a", X(5), Y)], x_min=0.0, x_max=5.0)
