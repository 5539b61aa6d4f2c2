"""Channel router: clear errors on unroutable input, nothing drawn; pairs matched."""
import gdstk
import pytest

from knip import router
from knip.rules import rule
from knip.template import TEMPLATE as T

Y = T.pin_y_um
X = T.column_x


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
    with pytest.raises(router.RouteError, match="off the Metal3 column grid"):
        router.route([router.Terminal("a", X(1) + 0.1, Y), router.Terminal("a", X(5), Y)], x_min=0.0, x_max=5.76)


def test_pair_split_across_sides_names_the_pair():
    terms = [router.Terminal("q", X(3), Y), router.Terminal("qb", X(4), Y),
             router.Terminal("q", 0, exit="left"), router.Terminal("qb", 0, exit="right")]
    with pytest.raises(router.RouteError, match="pair q/qb is split across sides"):
        router.route(terms, pairs=[("q", "qb")], x_min=0.0, x_max=5.76)


def test_two_nets_on_one_column_are_refused():
    terms = [router.Terminal("a", X(3), Y), router.Terminal("a", X(6), Y), router.Terminal("b", X(3), Y - 1),
             router.Terminal("b", X(8), Y)]
    with pytest.raises(router.RouteError, match="nets a and b both have a pin on column 3"):
        router.route(terms, x_min=0.0, x_max=5.76)


def test_single_terminal_net_is_refused():
    with pytest.raises(router.RouteError, match="net lone has a single terminal"):
        router.route([router.Terminal("lone", X(3), Y)], x_min=0.0, x_max=5.76)


def test_failed_route_draws_nothing():
    cell = gdstk.Cell("untouched")
    with pytest.raises(router.RouteError):
        router.route([router.Terminal("a", X(1) + 0.1, Y), router.Terminal("a", X(5), Y)], x_min=0.0, x_max=5.76).draw(cell)
    assert not cell.polygons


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
