"""Channel router: connects slice pins through a channel above the row, Metal2 trunks running
horizontally on tracks and Metal3 branches vertically on columns, Via2 at every junction.

Differential pairs (true, complement) are routed side by side and length-matched: every candidate
scheme (true on the lower track, complement on the lower track, or a crossover that swaps the two
tracks half-way using two jog tracks) is measured and the best kept; the report gives each pair's
drawn-length mismatch and via counts. Input that cannot be routed (too many nets for the channel,
pins off the column grid or off the template's pin track, two nets on one column, a pair leaving on
different sides, a pair that cannot be matched within one via pitch with equal vias) raises
RouteError naming the net or pair; route() then returns nothing, so nothing can be drawn."""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field, replace

import gdstk

from .layout import Rect, pin, rect, snap_up
from .rules import rule
from .template import TEMPLATE, SliceTemplate


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    """A pin to reach: a pad centre (x on a Metal3 column, y below the channel) or a channel exit."""
    net: str
    x: float
    y: float | None = None
    exit: str | None = None        # "left" / "right": the net leaves the block at that channel edge

    def __post_init__(self):
        if (self.y is None) == (self.exit is None):
            raise RouteError(f"net {self.net}: a terminal is either a pin (y) or an exit, not both or neither")


@dataclass
class NetRoute:
    name: str
    track: list[int] = field(default_factory=list)   # tracks used, in order along x
    length_um: float = 0.0
    vias: int = 0


@dataclass
class Routing:
    shapes: list[tuple[str, Rect, str]]            # (layer, rect, net)
    nets: dict[str, NetRoute]
    pairs: list[tuple[str, str]]
    exits: dict[str, Rect]                          # net -> Metal2 trunk end at the channel edge
    tracks_used: int
    channel_top_um: float

    def mismatch_um(self, pair: tuple[str, str]) -> float:
        return round(self.nets[pair[0]].length_um - self.nets[pair[1]].length_um, 4)

    def report(self) -> str:
        lines = [f"{len(self.nets)} nets, {len(self.pairs)} pairs, {self.tracks_used} tracks"]
        for p, n in self.pairs:
            a, b = self.nets[p], self.nets[n]
            lines.append(f"  pair {p}/{n}: {a.length_um:.3f} / {b.length_um:.3f} um, mismatch {self.mismatch_um((p, n)):+.3f} um, "
                         f"vias {a.vias}/{b.vias}")
        return "\n".join(lines)

    def draw(self, cell: gdstk.Cell) -> None:
        for layer_name, r, _net in self.shapes:
            rect(cell, layer_name, r)

    def label_exits(self, cell: gdstk.Cell, names: dict[str, str] | None = None) -> None:
        for net, r in self.exits.items():
            pin(cell, "Metal2", (names or {}).get(net, net), r)


@dataclass(frozen=True)
class _Geometry:
    t: SliceTemplate
    track0: int            # template track index of the first channel track

    def y(self, track: int) -> float:
        return self.t.track_y(self.track0 + track)

    @property
    def w2(self) -> float:
        return rule("M2.a")

    @property
    def w3(self) -> float:
        return rule("M3.a")

    @property
    def via(self) -> float:
        return rule("V2.a")

    @property
    def via_pitch(self) -> float:
        """The pair-mismatch limit of the issue ("at most one via pitch"): Via2 size plus Via2 spacing."""
        return round(rule("V2.a") + rule("V2.b"), 6)

    @property
    def pin_y(self) -> float:
        """Pin-track y of the row below the channel: the channel starts on the track right above the row
        (template: channel tracks height_tracks + 1, + 2, ... from the row's origin)."""
        return self.y(self.t.pin_track - self.t.height_tracks - 1)

    @property
    def end_m2(self) -> float:          # trunk reach beyond a via centre
        return round(rule("V2.a") / 2 + rule("M2.c1"), 6)

    @property
    def end_m3(self) -> float:          # branch reach beyond a via centre
        return round(rule("V2.a") / 2 + rule("M3.c1"), 6)

    @property
    def min_gap_columns(self) -> int:
        """Columns between the last via of one trunk and the first of the next on the same track."""
        need = 2 * self.end_m2 + rule("M2.b")
        return int(-(-need // self.t.column_pitch_um))


def _column(x: float, t: SliceTemplate, x0: float, net: str) -> int:
    c = (x - x0 - t.column_offset_um) / t.column_pitch_um
    if abs(c - round(c)) > 1e-6:
        raise RouteError(f"net {net}: pin at x = {x} um is off the Metal3 column grid "
                         f"({x0} + {t.column_offset_um} + k x {t.column_pitch_um} um)")
    return int(round(c))


@dataclass
class _Plan:
    nets: tuple[str, ...]          # one net, or (true, complement)
    lo: int                        # leftmost column (exits at the edge column)
    hi: int
    scheme: str                    # "single", "direct-P", "direct-N", "cross"
    cross_at: int | None = None
    track: int | None = None
    gap: int = 1                   # track distance between a pair's true and complement
    stubs: list[tuple[str, str, float]] = field(default_factory=list)   # (net, "left"/"right", um): balancing trunk extensions

    @property
    def n_tracks(self) -> int:
        """Tracks the plan occupies from its first: a crossover's four tracks, a direct pair's two, each
        `gap` apart."""
        return {"single": 1, "cross": 1 + 3 * self.gap}.get(self.scheme, 1 + self.gap)


def route(terminals: list[Terminal], *, pairs: list[tuple[str, str]] = (), x_min: float, x_max: float,
          channel_track0: int | None = None, max_tracks: int = 40, pair_gap_tracks: int = 1,
          pair_separation_tracks: int = 0, first: tuple[str, ...] = (), stub_before_cross: bool = False,
          t: SliceTemplate = TEMPLATE) -> Routing:
    """Route every net of `terminals` in the channel over [x_min, x_max] (x_min on the slice grid).

    pair_gap_tracks: track distance between the true and complement trunks of a pair; 1 is side by side,
    2 leaves an empty track between them (less coupling between the two, which a differential signal
    sees twice: Miller).
    pair_separation_tracks: empty tracks kept above each pair, so that the next net's trunk does not run
    beside one side of the pair only.
    first: nets whose plans take tracks before all others, in this order (the lowest tracks, nearest the
    pins: the shortest branches); the rest follow in left-edge order.
    stub_before_cross: balance a pair by stubs on a direct route wherever they balance it fully, rather
    than by a crossover (two vias and two jog branches more per net)."""
    if pair_gap_tracks < 1:
        raise RouteError(f"pair_gap_tracks must be 1 or more, not {pair_gap_tracks}")
    g = _Geometry(t, t.height_tracks + 1 if channel_track0 is None else channel_track0)
    span = (x_max - x_min) / t.column_pitch_um
    if x_max <= x_min or abs(span - round(span)) > 1e-6:
        raise RouteError(f"channel [{x_min}, {x_max}] um is not a whole number of {t.column_pitch_um} um columns")
    nets: dict[str, list[Terminal]] = {}
    for term in terminals:
        nets.setdefault(term.net, []).append(term)
    # the span was checked above to be whole columns, so these two cannot be off the grid
    edge_lo, edge_hi = -1, round(span)
    cols: dict[str, list[int]] = {}
    owner: dict[int, str] = {}
    for name, terms in nets.items():
        if len(terms) < 2:
            raise RouteError(f"net {name} has a single terminal: nothing to connect")
        cs = []
        for term in terms:
            if term.exit:
                if term.exit not in ("left", "right"):
                    raise RouteError(f"net {name}: exit must be 'left' or 'right', not {term.exit!r}")
                cs.append(edge_lo if term.exit == "left" else edge_hi)
                continue
            c = _column(term.x, t, x_min, name)
            if not 0 <= c <= edge_hi - 1:
                raise RouteError(f"net {name}: pin at x = {term.x} um is outside the channel [{x_min}, {x_max}]")
            # the branch runs from the pad centre straight up: a pad elsewhere would leave it hanging or
            # reaching into the slice
            if abs(term.y - g.pin_y) > 1e-6:
                raise RouteError(f"net {name}: pin at y = {term.y} um is off the template's pin track "
                                 f"(track {t.pin_track} of the row below the channel, y = {g.pin_y} um)")
            if owner.get(c, name) != name:
                raise RouteError(f"nets {owner[c]} and {name} both have a pin on column {c} (x = {term.x} um)")
            owner[c] = name
            cs.append(c)
        cols[name] = cs
    paired = set()
    for p, n in pairs:
        for name in (p, n):
            if name not in nets:
                raise RouteError(f"pair {p}/{n}: net {name} has no terminals")
            if name in paired:
                raise RouteError(f"net {name} is in two pairs")
            paired.add(name)
        exits = {term.exit for term in nets[p] + nets[n] if term.exit}
        if len(exits) > 1:
            raise RouteError(f"pair {p}/{n} is split across sides: exits {sorted(exits)}")

    def measure(plan: _Plan) -> tuple[float, int]:
        """(length of true - complement, via difference) of a pair plan, drawn on track 0 in scratch lists."""
        scratch_routes: dict[str, NetRoute] = {}
        _draw_plan(replace(plan, track=0, stubs=[]),
                   nets, cols, g, t, x_min, edge_lo, edge_hi, [], scratch_routes, {})
        a, b = (scratch_routes[name] for name in plan.nets)
        return round(a.length_um - b.length_um, 6), a.vias - b.vias

    plans: list[_Plan] = [_Plan((n,), min(cols[n]), max(cols[n]), "single") for n in nets if n not in paired]
    for p, n in pairs:
        plan = None
        if stub_before_cross:
            plan = _plan_pair(p, n, cols, owner, measure, edge_lo, edge_hi, t.column_pitch_um, pair_gap_tracks,
                              cross=False)
            if abs(abs(measure(plan)[0]) - sum(extra for _, _, extra in plan.stubs)) > 1e-6:
                plan = None                 # the stubs cannot balance it: a crossover may
        plans.append(plan or _plan_pair(p, n, cols, owner, measure, edge_lo, edge_hi, t.column_pitch_um,
                                        pair_gap_tracks))

    def rank(plan: _Plan) -> int:
        return min((first.index(x) for x in plan.nets if x in first), default=len(first))

    # left-edge track assignment (after the `first` nets); a pair takes every track of its span, the empty
    # ones between its trunks and the separation above it too
    free_from: list[int] = []
    for plan in sorted(plans, key=lambda pl: (rank(pl), pl.lo, -pl.n_tracks)):
        for start in itertools.count():
            need = range(start, start + plan.n_tracks + (pair_separation_tracks if len(plan.nets) == 2 else 0))
            while len(free_from) < need.stop:
                free_from.append(-10**6)
            if all(free_from[k] + g.min_gap_columns <= plan.lo for k in need):
                break
        if start + plan.n_tracks > max_tracks:
            raise RouteError(f"net {'/'.join(plan.nets)}: the channel's {max_tracks} tracks are full")
        plan.track = start
        for k in need:
            free_from[k] = plan.hi

    shapes: list[tuple[str, Rect, str]] = []
    routes: dict[str, NetRoute] = {}
    exits: dict[str, Rect] = {}
    for plan in plans:
        _draw_plan(plan, nets, cols, g, t, x_min, edge_lo, edge_hi, shapes, routes, exits)
    # the limit on every pair, whatever the plan could do: checked on what was drawn, before
    # anything is returned
    for p, n in pairs:
        a, b = routes[p], routes[n]
        if a.vias != b.vias:
            raise RouteError(f"pair {p}/{n}: true and complement would have {a.vias} and {b.vias} vias")
        mismatch = round(a.length_um - b.length_um, 6)
        if abs(mismatch) > g.via_pitch + 1e-6:
            raise RouteError(f"pair {p}/{n}: drawn lengths {a.length_um:.3f} / {b.length_um:.3f} um differ by "
                             f"{abs(mismatch):.3f} um, more than one via pitch ({g.via_pitch:.3f} um); the channel "
                             f"has no room for the balancing stub or a crossover")
    used = max((pl.track + pl.n_tracks for pl in plans), default=0)
    return Routing(shapes, routes, list(pairs), exits, used, round(g.y(used) - g.t.track_pitch_um / 2 + g.w2, 6))


def _plan_pair(p: str, n: str, cols: dict[str, list[int]], owner: dict[int, str], measure,
               edge_lo: int, edge_hi: int, pitch_um: float, gap: int, cross: bool = True) -> _Plan:
    """The pair scheme with the least mismatch once balanced by stubs on the shorter trunk (crossovers
    only if `cross`)."""
    lo, hi = min(cols[p] + cols[n]), max(cols[p] + cols[n])
    candidates = [_Plan((p, n), lo, hi, scheme, gap=gap) for scheme in ("direct-P", "direct-N")]
    for c0 in range(lo + 1, hi - 4) if cross else ():
        # four jog columns c0, c0+1, c0+3, c0+4 and the one between: no pin may sit there
        if any(c in owner for c in range(c0, c0 + 5)):
            continue
        if all(any(c < c0 for c in cols[x]) and any(c > c0 + 4 for c in cols[x]) for x in (p, n)):
            candidates.append(_Plan((p, n), lo, hi, "cross", c0, gap=gap))

    def balance(pl: _Plan) -> tuple[float, list[tuple[str, str, float]], int, int]:
        """Stubs on the shorter net's own trunk ends: one on the right if it has room, else one on the
        left, else as much as each side holds. Returns the mismatch they leave, the stubs and the plan's
        columns with them. A stub ends no further out than a trunk on the channel's last column would."""
        diff, _ = measure(pl)
        left_over, stubs, lo_, hi_ = abs(diff), [], pl.lo, pl.hi
        if left_over <= 1e-6:
            return 0.0, stubs, lo_, hi_
        short = n if diff > 0 else p
        first, last = min(cols[short]), max(cols[short])
        # an exit (edge column) leaves no room on its side
        room = {"right": 0 if last == edge_hi else edge_hi - 1 - last, "left": 0 if first == edge_lo else first}
        sides = [side for side in ("right", "left") if room[side] * pitch_um >= left_over - 1e-6][:1] or ["right", "left"]
        for side in sides:
            extra = round(min(left_over, room[side] * pitch_um), 6)
            if extra <= 1e-6:
                continue
            stubs.append((short, side, extra))
            reach = int(-(-round(extra / pitch_um, 6) // 1))
            lo_, hi_ = (lo_, max(hi_, last + reach)) if side == "right" else (min(lo_, first - reach), hi_)
            left_over = round(left_over - extra, 6)
        return left_over, stubs, lo_, hi_

    def score(pl: _Plan):
        diff, vias = measure(pl)
        return vias != 0, balance(pl)[0], abs(diff), pl.n_tracks

    # least mismatch left after balancing first (a scheme whose stub has no room loses to one that
    # needs none), then the least to balance, then the fewest tracks
    best = min(candidates, key=score)
    _, best.stubs, best.lo, best.hi = balance(best)
    return best


def _draw_plan(plan, nets, cols, g, t, x_min, edge_lo, edge_hi, shapes, routes, exits) -> None:
    def x_of(c: int) -> float:
        if c == edge_lo:
            return x_min
        if c == edge_hi:
            return round(x_min + t.column_x(edge_hi - 1) + t.column_offset_um, 6)
        return round(x_min + t.column_x(c), 6)

    def via(net: str, x: float, y: float) -> None:
        h = g.via / 2
        shapes.append(("Via2", Rect(round(x - h, 6), round(y - h, 6), round(x + h, 6), round(y + h, 6)), net))
        routes[net].vias += 1

    def trunk(net: str, c_a: int, c_b: int, track: int) -> None:
        """Metal2 from column c_a to c_b on a track; ends at an edge column stop flush with the edge."""
        xa, xb = x_of(c_a), x_of(c_b)
        y = g.y(track)
        x0 = xa if c_a == edge_lo else round(xa - g.end_m2, 6)
        x1 = xb if c_b == edge_hi else round(xb + g.end_m2, 6)
        r = Rect(x0, round(y - g.w2 / 2, 6), x1, round(y + g.w2 / 2, 6))
        shapes.append(("Metal2", r, net))
        routes[net].length_um = round(routes[net].length_um + (xb - xa), 6)
        for c, edge in ((c_a, edge_lo), (c_b, edge_hi)):
            if c == edge:
                exits[net] = Rect(r.x0 if c == edge_lo else round(r.x1 - g.w2, 6), r.y0,
                                  round(r.x0 + g.w2, 6) if c == edge_lo else r.x1, r.y1)

    def vertical(net: str, c: int, y_from: float, y_to: float, via_from: bool = True) -> None:
        x = x_of(c)
        lo, hi = min(y_from, y_to), max(y_from, y_to)
        # a one-track jog would be below the Metal3 area rule: grow it symmetrically
        grow = max(g.end_m3, snap_up((rule("M3.d") / g.w3 - (hi - lo)) / 2))
        shapes.append(("Metal3", Rect(round(x - g.w3 / 2, 6), round(lo - grow, 6), round(x + g.w3 / 2, 6), round(hi + grow, 6)), net))
        routes[net].length_um = round(routes[net].length_um + (hi - lo), 6)
        if via_from:
            via(net, x, y_from)
        via(net, x, y_to)

    def single(net: str, track: int) -> None:
        routes[net] = NetRoute(net, [track])
        cs = cols[net]
        trunk(net, min(cs), max(cs), track)
        for term, c in zip(nets[net], cs):
            if term.exit is None:
                vertical(net, c, term.y, g.y(track))

    base = plan.track
    if plan.scheme == "single":
        single(plan.nets[0], base)
    elif plan.scheme.startswith("direct"):
        p, n = plan.nets
        lower = p if plan.scheme == "direct-P" else n
        single(lower, base)
        single(n if lower == p else p, base + plan.gap)
    else:
        p, n = plan.nets
        c0 = plan.cross_at
        c1, c2, c3 = c0 + 1, c0 + 3, c0 + 4
        k = plan.gap
        t_jp, t_p, t_n, t_jn = base + 3 * k, base + k, base + 2 * k, base   # P starts on t_p, N on t_n
        routes[p] = NetRoute(p, [t_p, t_jp, t_n])
        routes[n] = NetRoute(n, [t_n, t_jn, t_p])
        for net, (first, jog, second), (ca, cb) in ((p, (t_p, t_jp, t_n), (c0, c2)), (n, (t_n, t_jn, t_p), (c1, c3))):
            left = [c for c in cols[net] if c < ca]
            right = [c for c in cols[net] if c > cb]
            trunk(net, min(left), ca, first)
            trunk(net, ca, cb, jog)
            trunk(net, cb, max(right), second)
            vertical(net, ca, g.y(first), g.y(jog))
            vertical(net, cb, g.y(jog), g.y(second))
            for term, c in zip(nets[net], cols[net]):
                if term.exit is None:
                    vertical(net, c, term.y, g.y(first if c < ca else second))
    for net, side, extra in plan.stubs:
        own = [r for layer_name, r, owner_net in shapes if owner_net == net and layer_name == "Metal2"]
        end = max(own, key=lambda r: r.x1) if side == "right" else min(own, key=lambda r: r.x0)
        ext = Rect(end.x1, end.y0, round(end.x1 + extra, 6), end.y1) if side == "right" else \
            Rect(round(end.x0 - extra, 6), end.y0, end.x0, end.y1)
        shapes.append(("Metal2", ext, net))
        routes[net].length_um = round(routes[net].length_um + extra, 6)


def connectivity_problems(routing: Routing, pads: dict[str, tuple[str, Rect]]) -> list[str]:
    """Check the drawn route against intent: `pads` maps each terminal's name ("inst.PIN") to the net
    it should be on and its Metal2 pad; the drawn Metal2/Via2/Metal3 must join exactly those pads."""
    import klayout.db as kdb

    def box(r: Rect) -> kdb.Box:
        return kdb.Box(round(r.x0 * 1000), round(r.y0 * 1000), round(r.x1 * 1000), round(r.y1 * 1000))

    m2, m3 = kdb.Region(), kdb.Region()
    vias = []
    for layer_name, r, _net in routing.shapes:
        if layer_name == "Metal2":
            m2.insert(box(r))
        elif layer_name == "Metal3":
            m3.insert(box(r))
        else:
            vias.append(box(r))
    for _net, r in pads.values():
        m2.insert(box(r))
    m2_polys, m3_polys = list(m2.merged().each()), list(m3.merged().each())
    parent = list(range(len(m2_polys) + len(m3_polys)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for v in vias:
        a = [i for i, poly in enumerate(m2_polys) if poly.touches(v)]
        b = [len(m2_polys) + i for i, poly in enumerate(m3_polys) if poly.touches(v)]
        for i in a + b:
            parent[find(i)] = find((a + b)[0])
    group_of = {}
    for name, (_net, r) in pads.items():
        hits = [i for i, poly in enumerate(m2_polys) if poly.touches(box(r).enlarged(-1, -1))]
        group_of[name] = find(hits[0])
    problems = []
    by_net: dict[str, set[int]] = {}
    for name, (net, _r) in pads.items():
        by_net.setdefault(net, set()).add(group_of[name])
    for net, groups in sorted(by_net.items()):
        if len(groups) > 1:
            problems.append(f"net {net} is drawn as {len(groups)} separate pieces")
    seen: dict[int, str] = {}
    for net, groups in sorted(by_net.items()):
        for grp in groups:
            if grp in seen and seen[grp] != net:
                problems.append(f"nets {seen[grp]} and {net} are shorted")
            seen[grp] = net
    return problems


def lef_terminals(lef_text: str, *, instance: str, at, nets: dict[str, str]) -> tuple[list[Terminal], dict[str, tuple[str, Rect]]]:
    """Terminals of one placed slice, from its LEF: `nets` maps the slice's pin names to channel nets.

    Returns the terminals to route and, for connectivity_problems, each pin's intended net and pad."""
    from .views import read_lef_pins
    pins = read_lef_pins(lef_text)
    terms, pads = [], {}
    for pin_name, net in nets.items():
        shapes = [r for metal, r in pins.get(pin_name, []) if metal == "Metal2"]
        if not shapes:
            raise RouteError(f"net {net}: {instance} has no Metal2 pin {pin_name} in its LEF")
        r = at.apply(Rect(*shapes[0]))
        terms.append(Terminal(net, round(r.cx, 6), round(r.cy, 6)))
        pads[f"{instance}.{pin_name}"] = (net, r)
    return terms, pads
