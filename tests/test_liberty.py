"""Every entry of each row cell's Liberty files against simulations of its own (knip.libcheck: its own
decks, .meas and searches, at points between table points), the just-past cases that must fail, and
OpenSTA reading every file, with the kit's, without a warning.

Just past, on a copy of each committed file, each must fail its comparison:
* every table and every scalar moved on its own to 11 % above and 11 % below the simulation at its first
  checked point (scaled; setup and hold, whose values cross zero, moved by 0.11 of the CLK -> Q delay
  there, an energy below the comparison's floor by 0.11 of the floor): the gate's limit is where it says;
* every table doubled and halved as a whole (the comparison is tight enough to catch a factor of 2);
* rise and fall exchanged, in every group whose simulated rise and fall lie further apart than the
  tolerance allows (the two edges of a bare capacitive node cost the same under the kit's energy
  convention: exchanging them is no error);
* every timing_sense and timing_type flipped, setup and hold exchanged, a function or next_state inverted;
* leakage read 5 ns after the last edge instead of the stated time;
* each setup and hold table just below the capture's pass/fail boundary (less the search's resolution), and
  just above it, which passes.

The files as they were before issue 28 (tests/cases/liberty_before_28) fail where an outside bench found
them wrong: tspc_div2's min_pulse_width high (one Q state of two), Q and QB internal_power at the largest
load (the load's C VDD^2 / 2 inside), tspc_dff's CLK fall_power when D&Q (not in its steady state), its typ
hold fall_constraint (on the failing side of the capture), cell_leakage_power at typ (ngspice's rshunt).
The worst-of-states reduction of the pulse width, the Q states a divider's pulse runs must cover and the
rerun of a run that fails on its last step are tested on made-up values."""
import copy
import os
import re
import subprocess

import numpy as np
import pytest

from knip import kit, libbench, libcheck, libparse, liberty

# its module fixtures are heavy: keep the module on one worker (pytest-xdist --dist loadgroup)
pytestmark = pytest.mark.xdist_group("test_liberty")

FILES = [(cell, corner) for cell in liberty.CELLS for corner in liberty.LIBERTY_CORNERS]
PAST_HIGH, PAST_LOW = 1.11, 0.89


def lib_file(cell: str, corner: str):
    return liberty.lib_path(cell, "" if corner == "typ" else f"_{corner}")


@pytest.fixture(scope="module")
def checks():
    """One independent check per committed file, measured once for every test here."""
    checks = [libcheck.Check(cell, corner, lib_file(cell, corner).read_text()) for cell, corner in FILES]
    libcheck.measure_all(checks, jobs=os.cpu_count() or 2)
    return dict(zip(FILES, checks))


@pytest.mark.parametrize("cell, corner", FILES)
def test_every_entry_agrees_with_its_own_simulation(checks, cell, corner):
    found = checks[(cell, corner)].compare()
    assert all(f.ok for f in found), libcheck.report(found)


def _entry_types(lib: libparse.Group, cell: str) -> set[str]:
    """pin.entry for every table and scalar of the cell (timing and power tables by their names)."""
    c = lib.one("cell", cell)
    found = {a for a in ("cell_leakage_power",) if a in c.attrs} | ({"leakage_power"} if c.find("leakage_power") else set())
    found |= {f"ff.{a}" for g in c.find("ff") for a in g.attrs if a == "next_state"}
    for pin in c.find("pin"):
        p = pin.args[0]
        found |= {f"{p}.{a}" for a in ("capacitance", "max_transition", "max_capacitance", "min_period", "function")
                  if a in pin.attrs}
        for g in pin.groups:
            found |= {f"{p}.{t.kind}" for t in g.groups}
            found |= {f"{p}.{a}" for a in ("timing_type", "timing_sense") if a in g.attrs}
    return found


@pytest.mark.parametrize("cell, corner", FILES)
def test_every_entry_type_of_the_file_is_checked(checks, cell, corner):
    c = checks[(cell, corner)]
    keys = {f.key for f in c.compare()}
    pieces = lambda k: k.split(".")[2:]
    missed = [e for e in _entry_types(c.lib, cell)
              if not any(set(e.split(".")) <= set(pieces(k)) or (e in ("cell_leakage_power", "leakage_power")
                                                                  and pieces(k)[0] == e) for k in keys)]
    assert missed == [], f"entries without an independent check: {missed}"


# ---------------------------------------------------------------- mutations of a parsed file

def _tables(lib: libparse.Group, cell: str):
    """(pin, group, table group) for every table of the cell."""
    for pin in lib.one("cell", cell).find("pin"):
        for g in pin.groups:
            for t in g.groups:
                yield pin.args[0], g, t


def _values(t: libparse.Group) -> np.ndarray:
    return np.atleast_2d(libparse.numbers(t.attrs["values"]))


def _set_values(t: libparse.Group, values: np.ndarray) -> None:
    t.attrs["values"] = [", ".join(f"{v:.9g}" for v in row) for row in np.atleast_2d(values)]


def _failed(found, *words: str) -> bool:
    return any(not f.ok and all(w in f.key.split(".") for w in words) for f in found)


FOUND = re.compile(r"table ([-0-9.e+]+), simulated ([-0-9.e+]+)(?: \(scale ([-0-9.e+]+)\))?")


def _compared(c: libcheck.Check) -> dict[str, tuple[float, float, float]]:
    """key -> (table, simulated, the tolerance's reference) of every numeric comparison."""
    out = {}
    for f in c.compare():
        m = FOUND.search(f.what)
        if m:
            table, sim = float(m.group(1)), float(m.group(2))
            floor = libcheck.ENERGY_FLOOR_PJ if "_power" in f.key else 0.0
            out[f.key] = (table, sim, float(m.group(3)) if m.group(3) else max(abs(sim), floor))
    return out


def _words_of(pin: str, g: libparse.Group, t: libparse.Group) -> list[str]:
    """What a finding's key holds for this table: pin, table, and the timing type or state that selects it."""
    kind = g.attrs.get("timing_type", "")
    return [pin, t.kind] + ([kind] if kind in ("setup_rising", "hold_rising", "min_pulse_width") else []) \
        + ([g.attrs["when"]] if "when" in g.attrs else [])


def _mutants(c: libcheck.Check, past: float):
    """(what, mutated parse, words a failing finding's key must hold) for every table and scalar, each moved
    on its own so that at its first checked point it lies `past` (a fraction of the tolerance's reference)
    off the simulation: scaled, or shifted where the reference is not the value itself (setup and hold:
    CLK -> Q; an energy under the floor: the floor)."""
    compared = _compared(c)

    def first(words: list[str]):
        return next(((k, v) for k, v in compared.items() if all(w in k.split(".") for w in words)), (None, None))

    for k, (pin, g, t) in enumerate(_tables(c.lib, c.cell)):
        words = _words_of(pin, g, t)
        key, found = first(words)
        if found is None:
            continue            # a table no point compares (an all-zero table of a switching edge: checked apart)
        table, sim, ref = found
        lib = copy.deepcopy(c.lib)
        t_m = list(_tables(lib, c.cell))[k][2]
        values = _values(t)
        target = sim + past * ref
        if ref == abs(sim) and table != 0:
            _set_values(t_m, values * (target / table))
        else:
            _set_values(t_m, values + (target - table))
        yield f"{pin} {' '.join(words[2:])} {t.kind}", lib, words
    cell = c.lib.one("cell", c.cell)
    scalars = [(("cell",), "cell_leakage_power", ["cell_leakage_power"])]
    scalars += [(("leak", k), "value", ["leakage_power", g.attr("when")]) for k, g in enumerate(cell.find("leakage_power"))]
    for pin in cell.find("pin"):
        p = pin.args[0]
        scalars += [(("pin", p), a, [p, a]) for a in ("capacitance", "max_transition", "max_capacitance", "min_period")
                    if a in pin.attrs]
    for where, attr, words in scalars:
        lib = copy.deepcopy(c.lib)
        cm = lib.one("cell", c.cell)
        g = cm if where[0] == "cell" else (cm.find("leakage_power")[where[1]] if where[0] == "leak" else cm.one("pin", where[1]))
        key, found = first(words)
        value = float(g.attrs[attr])
        # the limits compare with what the tables reach: their reference is the file's own value
        target = (found[1] * (1 + past)) if found else value * (1 + past)
        g.attrs[attr] = f"{target:.9g}"
        yield f"{'.'.join(map(str, where))} {attr}", lib, words


@pytest.mark.parametrize("past", [0.11, -0.11])
@pytest.mark.parametrize("cell, corner", FILES)
def test_every_entry_just_past_the_tolerance_fails(checks, cell, corner, past):
    c = checks[(cell, corner)]
    uncaught = [what for what, lib, words in _mutants(c, past) if not _failed(c.compare(lib), *words)]
    assert uncaught == [], f"{past:+.0%} not caught: {uncaught}"


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("cell, corner", FILES)
def test_every_entry_doubled_or_halved_fails(checks, cell, corner, factor):
    """Scaled as a whole, not placed against the simulation: the comparison is tight enough for this. (Setup
    and hold cross zero: a factor on a value near 0 moves it by less than the tolerance, which is a fraction
    of CLK -> Q; their cases are the moves above and setup and hold exchanged.)"""
    c = checks[(cell, corner)]
    uncaught = []
    for k, (pin, g, t) in enumerate(_tables(c.lib, c.cell)):
        if not _values(t).any() or g.attrs.get("timing_type") in ("setup_rising", "hold_rising"):
            continue
        lib = copy.deepcopy(c.lib)
        t_m = list(_tables(lib, c.cell))[k][2]
        _set_values(t_m, _values(t) * factor)
        if not _failed(c.compare(lib), *_words_of(pin, g, t)):
            uncaught.append(f"{pin} {g.attrs.get('timing_type') or g.attrs.get('when') or g.kind} {t.kind}")
    assert uncaught == [], f"x{factor} not caught: {uncaught}"


PAIRS = {"timing": [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                    ("rise_constraint", "fall_constraint")],
         "internal_power": [("rise_power", "fall_power")]}


def _simulated_apart(c: libcheck.Check, found, words: list[str], a: str, b: str) -> bool:
    """Do the simulations of the two tables (selected by words) differ by more than twice the tolerance at
    some checked point?"""
    sims = {}
    for f in found:
        m = re.search(r"simulated ([-0-9.e+]+)", f.what)
        parts = f.key.split(".")
        if m and all(w in parts for w in words) and (a in parts or b in parts):
            where = tuple(x for x in parts if x not in (a, b))
            sims.setdefault(where, {})[a if a in parts else b] = float(m.group(1))
    scale = libcheck.ENERGY_FLOOR_PJ if "power" in a else 0.0
    return any(len(v) == 2 and abs(v[a] - v[b]) > 2 * c.tol * max(abs(v[a]), abs(v[b]), scale) for v in sims.values())


@pytest.mark.parametrize("cell, corner", FILES)
def test_rise_and_fall_exchanged_fail(checks, cell, corner):
    c = checks[(cell, corner)]
    found = c.compare()
    tried, uncaught = 0, []
    for k, (pin, g, t) in enumerate(_tables(c.lib, c.cell)):
        for a, b in PAIRS.get(g.kind, []):
            words = [w for w in _words_of(pin, g, t) if w != a]
            if t.kind != a or not g.find(b) or not _simulated_apart(c, found, words, a, b):
                continue
            lib = copy.deepcopy(c.lib)
            gm = list(_tables(lib, c.cell))[k][1]
            ta, tb = gm.find(a)[0], gm.find(b)[0]
            ta.kind, tb.kind = b, a
            tried += 1
            if not _failed(c.compare(lib), pin, a) and not _failed(c.compare(lib), pin, b):
                uncaught.append(f"{pin} {g.attrs.get('timing_type') or g.attrs.get('when') or g.kind} {a}/{b}")
    assert tried >= 4 and uncaught == [], f"exchanges not caught: {uncaught}"


FLIPS = {"timing_sense": {"non_unate": ["positive_unate", "negative_unate"]},
         "timing_type": {"rising_edge": ["falling_edge"], "setup_rising": ["setup_falling"],
                         "hold_rising": ["hold_falling"], "min_pulse_width": ["minimum_period"]}}


@pytest.mark.parametrize("cell, corner", FILES)
def test_flipped_sense_type_function_and_setup_for_hold_fail(checks, cell, corner):
    c = checks[(cell, corner)]
    uncaught, tried = [], 0

    def expect_failure(what: str, lib, *words) -> None:
        nonlocal tried
        tried += 1
        if not _failed(c.compare(lib), *words):
            uncaught.append(what)

    for pin in c.lib.one("cell", cell).find("pin"):
        p = pin.args[0]
        for k, g in enumerate(pin.groups):
            for attr, flips in FLIPS.items():
                for new in flips.get(g.attrs.get(attr), []):
                    lib = copy.deepcopy(c.lib)
                    lib.one("cell", cell).one("pin", p).groups[k].attrs[attr] = new
                    expect_failure(f"{p} {attr} {g.attrs[attr]} -> {new}", lib, p)
        if "function" in pin.attrs:
            lib = copy.deepcopy(c.lib)
            lib.one("cell", cell).one("pin", p).attrs["function"] = {"IQ": "IQN", "IQN": "IQ"}[pin.attrs["function"]]
            expect_failure(f"{p} function inverted", lib, p, "function")
    lib = copy.deepcopy(c.lib)
    ff = lib.one("cell", cell).one("ff")
    ff.attrs["next_state"] = {"D": "!D", "IQN": "IQ"}[ff.attrs["next_state"]]
    expect_failure("next_state inverted", lib, "next_state")
    if "D" in c.dut.ports:   # setup and hold exchanged (the min check for the max one)
        lib = copy.deepcopy(c.lib)
        for g in lib.one("cell", cell).one("pin", "D").find("timing"):
            g.attrs["timing_type"] = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}[g.attrs["timing_type"]]
        expect_failure("setup and hold exchanged", lib, "D", "setup_rising")
    assert tried >= 6 and uncaught == [], f"not caught: {uncaught}"


@pytest.mark.parametrize("cell, corner", FILES)
def test_leakage_read_at_the_wrong_time_fails(checks, cell, corner):
    """The same states read 5 ns after the last edge, while the switched nodes still settle."""
    c = checks[(cell, corner)]
    early = copy.copy(c)
    early.m = copy.deepcopy(c.m)
    for state in c._leak_states():
        early.m["results"][("leak", state)] = c._leakage(state, 5.0)
    found = early.compare()
    assert _failed(found, "cell_leakage_power"), libcheck.report([f for f in found if "leakage" in f.key])


def test_interpolation_is_refused_outside_the_grid():
    lib = libparse.parse(liberty.lib_path("tspc_dff", "").read_text())
    table = libparse.table(lib, lib.one("cell", "tspc_dff").one("pin", "Q").find("timing")[0].find("cell_rise")[0])
    with pytest.raises(ValueError, match="outside the table grid"):
        table.at(10.0, 0.003)


NETLIST = """module knip_sta (clk, d, q1, q2, t);
  input clk, d; output q1, q2, t;
  wire a, b, qb, tb;
  sg13g2_dfrbpq_1 u0 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(a));
  tspc_dff u1 (.CLK(clk), .D(a), .Q(b), .QB(qb));
  sg13g2_inv_1 u2 (.A(b), .Y(q1));
  tspc_div2 u3 (.CLK(clk), .Q(t), .QB(tb));
  sg13g2_dfrbpq_1 u4 (.CLK(clk), .D(tb), .RESET_B(1'b1), .Q(q2));
endmodule
"""

STA = """read_liberty {kit_lib}
read_liberty {dff_lib}
read_liberty {div_lib}
read_verilog {netlist}
link_design knip_sta
create_clock -name clk -period 1.0 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports d]
set_output_delay 0.1 -clock clk [all_outputs]
report_checks -through [get_pins u1/Q] -path_delay max -digits 4
report_checks -from [get_pins u3/CLK] -to [get_pins u4/D] -path_delay max -digits 4
report_checks -to [get_pins u1/D] -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -min_pulse_width -min_period -verbose
report_power
"""


@pytest.mark.parametrize("corner", liberty.LIBERTY_CORNERS)
def test_opensta_reads_every_file_and_times_a_netlist(build_dir, corner):
    suffix = "" if corner == "typ" else f"_{corner}"
    kit_lib = f"sg13g2_stdcell_{libbench.pvt(corner).lib_name}.lib"
    netlist = build_dir / "knip_sta.v"
    netlist.write_text(NETLIST)
    script = build_dir / f"sta_{corner}.tcl"
    script.write_text(STA.format(kit_lib=kit.kit_file("libs.ref", "sg13g2_stdcell", "lib", kit_lib),
                                 dff_lib=liberty.lib_path("tspc_dff", suffix),
                                 div_lib=liberty.lib_path("tspc_div2", suffix), netlist=netlist))
    out = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert "Error" not in text and "Warning" not in text, text
    # the CLK->Q/QB arcs of both cells are in the reported paths with delays from their tables
    for inst, cell, pin in (("u1", "tspc_dff", "Q"), ("u3", "tspc_div2", "QB")):
        m = re.search(rf"^\s*([0-9.]+)\s+[0-9.]+\s+[\^v]\s+{inst}/{pin} \({cell}\)", text, re.M)
        assert m, text
        lib = liberty.lib_path(cell, suffix).read_text()
        values = np.concatenate([liberty.read_table(lib, cell, pin, t).ravel() for t in ("cell_rise", "cell_fall")])
        assert values.min() <= float(m.group(1)) <= values.max(), (cell, m.group(1))
    assert "slack (MET)" in text or "slack (VIOLATED)" in text
    assert re.search(r"hold_rising|library hold time", text), text
    assert re.search(r"tspc_dff|tspc_div2", text[text.index("Group"):] if "Group" in text else text), text


@pytest.mark.parametrize("boundary", [0, 1, 7, 25, 49, 50, None])
def test_the_checks_search_finds_one_index_from_any_start(boundary):
    """libcheck's searches step from the file's value on a fixed grid: the first passing index is the same
    from every start (and with none), each index is asked at most once, and none passing is None."""
    for near in [None, -5, 0, 3, 24, 25, 26, 50, 80]:
        asked = []

        def passes(k):
            asked.append(k)
            return boundary is not None and k >= boundary
        assert libcheck._first_passing(passes, 0, 50, near) == boundary, (near, asked)
        assert len(asked) == len(set(asked)), (near, asked)


# ---------------------------------------------------------------- issue 28: the corrected definitions

@pytest.mark.parametrize("boundaries", [(10, 30), (30, 10), (10, 30, 20), (30, 20, 10)])
def test_the_pulse_width_is_the_widest_of_the_states(boundaries):
    """Each state's narrowest working pulse on unequal grid indices, in either order: the widest is what
    works in every state, from any start, each state asked at most once at an index; with the widest state
    first every other one costs a single run."""
    for near in [None, 0, 15, 25, 40]:
        asked = []
        passes = {f"state {i}": (lambda k, b=b, i=i: asked.append((i, k)) or k >= b) for i, b in enumerate(boundaries)}
        assert libcheck._widest(passes, 0, 50, near) == max(boundaries), (near, asked)
        assert len(asked) == len(set(asked)), (near, asked)
        if boundaries[0] == max(boundaries):
            assert all(sum(i == j for i, _ in asked) == 1 for j in range(1, len(boundaries))), (near, asked)


def test_the_pulse_width_is_none_where_a_state_never_works():
    for order in [(None, 10), (10, None)]:
        passes = {i: (lambda k, b=b: b is not None and k >= b) for i, b in enumerate(order)}
        assert libcheck._widest(passes, 0, 50, 20) is None


@pytest.mark.parametrize("levels, covered", [
    ({"1 cycle": [0.99, 1.0], "2 cycles": [0.01]}, True),
    ({"1 cycle": [0.0], "2 cycles": [1.01, 0.98]}, True),
    ({"1 cycle": [0.0], "2 cycles": [0.1]}, False),       # both states at Q = 0
    ({"1 cycle": [1.0], "2 cycles": [0.9]}, False),       # both at Q = 1
    ({"1 cycle": [0.0, 1.0], "2 cycles": [1.0]}, False),  # one state at both levels
])
def test_a_dividers_pulse_states_must_cover_q_0_and_q_1(levels, covered):
    if covered:
        libcheck._q_levels_covered(levels, "made up")
    else:
        with pytest.raises(libcheck.sim.SimError, match="Q = 0 and Q = 1"):
            libcheck._q_levels_covered(levels, "made up")


def _constraint_table(lib: libparse.Group, cell: str, kind: str, edge: str) -> libparse.Group:
    return next(t for pin, g, t in _tables(lib, cell)
                if pin == "D" and g.attrs.get("timing_type") == f"{kind}_rising" and t.kind == f"{edge}_constraint")


@pytest.mark.parametrize("corner", liberty.LIBERTY_CORNERS)
def test_a_constraint_just_below_the_capture_boundary_fails(checks, corner):
    """Each setup and hold table moved so that at the checked point it lies just past the capture's pass/fail
    boundary less the search's resolution (fails) and just inside it (passes)."""
    c = checks[("tspc_dff", corner)]
    ds, cs = c.m["constraint_point"]
    res = libcheck.SEARCH_PS * 1e-3
    wrong = []
    for kind in ("setup", "hold"):
        for rises in (True, False):
            edge = "rise" if rises else "fall"
            boundary = c.m["results"][(kind, rises)]["capture_ns"]
            key = c.key("D", f"{kind}_rising", f"{edge}_constraint", "capture", f"{ds:g},{cs:g}")
            for shift, ok in ((-res - 1e-6, False), (-res + 1e-6, True)):
                lib = copy.deepcopy(c.lib)
                t = _constraint_table(lib, c.cell, kind, edge)
                at = c.table("D", f"{edge}_constraint", timing_type=f"{kind}_rising", lib=lib).at(ds, cs)
                _set_values(t, _values(t) + (boundary + shift - at))
                if {f.key: f.ok for f in c.compare(lib)}[key] != ok:
                    wrong.append(f"{kind} {edge} at the boundary {shift * 1e3:+.3f} ps")
    assert wrong == []


BEFORE_28 = os.path.join(os.path.dirname(__file__), "cases", "liberty_before_28")


def _before_28(cell: str, corner: str) -> str:
    """The committed file as it was before issue 28 (the same indices as the file measured now)."""
    with open(os.path.join(BEFORE_28, lib_file(cell, corner).name)) as f:
        return f.read()


@pytest.mark.parametrize("cell, corner, words", [
    ("tspc_div2", "typ", ["CLK", "min_pulse_width", "rise_constraint"]),    # one Q state of two: too narrow
    ("tspc_div2", "slow", ["CLK", "min_pulse_width", "rise_constraint"]),
    ("tspc_dff", "typ", ["CLK", "fall_power", "D&Q"]),                       # right after Q rose: not steady
    ("tspc_dff", "slow", ["CLK", "fall_power", "D&Q"]),
    ("tspc_dff", "typ", ["D", "hold_rising", "fall_constraint", "capture"]),  # on the failing side
    ("tspc_dff", "slow", ["D", "hold_rising", "fall_constraint", "capture"]),
    ("tspc_dff", "typ", ["cell_leakage_power"]),                             # the 1 Tohm shunts' current inside
    ("tspc_div2", "typ", ["cell_leakage_power"]),
])
def test_the_files_before_issue_28_fail_where_an_outside_bench_found_them_wrong(checks, cell, corner, words):
    found = checks[(cell, corner)].compare(_before_28(cell, corner))
    assert _failed(found, *words), libcheck.report([f for f in found if all(w in f.key.split(".") for w in words[:2])])


@pytest.mark.parametrize("cell, corner", FILES)
def test_the_output_energies_before_issue_28_fail_with_the_load_inside(checks, cell, corner):
    """Q and QB internal_power at the largest load checked held half the load's C VDD^2, which OpenSTA adds
    again as switching power."""
    c = checks[(cell, corner)]
    s, load = c.m["arc_points"][-1]
    found = {f.key: f for f in c.compare(_before_28(cell, corner))}
    keys = [c.key(pin, f"{d}_power", f"{s:g},{load:g}") for pin in ("Q", "QB") for d in ("rise", "fall")]
    assert [found[k].what for k in keys if found[k].ok] == []


@pytest.mark.parametrize("at, retried", [(1.0, True), (1 + 0.9e-5, True), (1 - 0.9e-5, True),
                                         (1 + 1.1e-5, False), (1 - 1.1e-5, False)])
def test_only_a_run_that_fails_on_its_very_last_step_is_run_again(at, retried):
    """ngspice's 'timestep too small' at the stop time (to the 6 digits it prints) is run again half a step
    longer; anywhere before the stop it is the run's failure."""
    stop_ns = 11.3366
    log = (f"doAnalyses: TRAN:  Timestep too small; time = {stop_ns * at * 1e-9:.8e}, timestep = 1.25e-24: "
           'trouble with node "vin_d#branch"')
    assert libcheck._failed_on_its_last_step(log, stop_ns) == retried
    assert not libcheck._failed_on_its_last_step("Error: measure  q_end  find(AT) : out of interval", stop_ns)


@pytest.mark.parametrize("level, want, at", [(0.81, 1, True), (0.79, 1, False), (1.19, 1, True), (1.21, 1, False),
                                             (0.19, 0, True), (0.21, 0, False), (-0.19, 0, True), (-0.21, 0, False)])
def test_q_is_at_a_level_within_the_band_on_either_side(level, want, at):
    """The one band that decides a capture, a toggle and the state a pulse run meant (LEVEL_BAND of VDD)."""
    assert libcheck._at(level, want) == at
