"""OpenSTA's report_power on each row cell against the power the same operation draws in ngspice (issue 28).

For each row cell and Liberty corner, one instance of the cell in a Verilog netlist of its own is read by
OpenSTA with the cell's Liberty file: a clock on CLK, set_load on Q and QB, activities that make the cell do
what the simulation does; report_power's total (internal + switching + leakage, parsed strictly: a line it
cannot read, a missing group or a sum that does not add up is an error) is compared with the power drawn
from the cell's VDD in an ngspice transient of the extracted netlist (knip.bench.extracted), on a deck of
this module's own, over whole periods in steady state. The loads are charged from the cell's VDD, so the
simulated figure holds their energy too (OpenSTA's switching power); the inputs' displacement currents
through the cell's supplies net to zero over whole periods.

Scenarios, at every corner: tspc_dff with D moving once a period (Q toggles every cycle) and tspc_div2
dividing, each at the three LOADS_PF on Q and on QB; tspc_dff holding D = 1 and D = 0 while the clock runs
(the CLK `when` energies: a flop that keeps Q = 1 costs almost nothing a cycle).

OpenSTA 3.1.0 gives tspc_div2's outputs no activity by itself: a register's outputs are re-evaluated only
when the activity of one of its input pins changes, and the divider's only input is its clock, whose pins
the propagation never visits; its next_state "IQN" names no pin to derive an activity from, and activity
given to Q or QB (set_power_activity -pins, read_saif, read_vcd) is applied only when the pin is visited,
so it is never used. What it counts is the divider's outputs declared as what they are, clocks at half the
clock's rate (DIVIDER_ACTIVITY).

OpenSTA weighs each `when` state by the product of its pins' duties, as if they were independent. In the
toggling flop D = Q at every falling edge and D != Q at every rising one, but OpenSTA counts each of the four
(D, Q) states a quarter of the edges, rise and fall, and D's transitions half with CLK high: with the
tables of issue 28 that is about +1.8 fJ a period at typ (+7 % of tspc_dff at 1 fF), a bias of OpenSTA's, not
of the tables.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, kit, libbench, liberty, sim
from .kit import BUILD

WORK = BUILD / "powercheck"
PERIOD_NS = 1.0
SLEW_NS = 0.1              # CLK and D, 20-80 %: a point of the tables' slew index (liberty.SLEWS_NS)
RAMP_NS = SLEW_NS / 0.6    # a linear ramp of that slew, rail to rail
LOADS_PF = (0.001, 0.01, 0.025)    # on Q and on QB alike: points of the tables' load index (liberty.LOADS_PF)
START_NS = PERIOD_NS / 2   # period k starts at START_NS + k T, where CLK's rising ramp starts
# tspc_dff's D moves just after the low phase begins: its 50 % point a quarter period after CLK's falling one,
# 0.25 ns before the next rising edge's and 0.75 ns after the last (setup and hold at these slews are at most
# 0.15 and 0.05 ns in the tables, slow corner)
D_RAMP_START_NS = START_NS + 0.75 * PERIOD_NS
SETTLE_PERIODS = 4         # the cell is in its steady state after two (measured: the first two periods differ)
COUNT_PERIODS = 8          # even: a toggling cell repeats every two periods
TMAX_PS = 5.0              # step cap: the energies land within 0.01 % of a run capped at 1 ps (tspc_div2, slow, 1 and 25 fF)
TOLERANCE = 0.10           # the limit, of the simulated power ...
# ... or this much energy a clock period where the power is near zero (a flop holding D = 1): under 1 % of the
# cheapest toggling case (tspc_dff at 1 fF, 20-25 fJ a period), a third of the 0.6 fJ a period the tables from
# before issue 28 gave that flop, and several times the simulation's own scatter there (+-0.03 fJ a period)
FLOOR_FJ = 0.2
STEADY_SHARE = 0.01        # every two-period block within this share of their mean (or STEADY_FLOOR_FJ), and
STEADY_FLOOR_FJ = 0.05     # E_VDD within it of E_VSS: else the counted periods are not in steady state
LEVEL_MARGIN = 0.2         # of VDD: Q read as a logic level within this of a rail
STA_TIMEOUT_S = 120
NETLIST_TOP = "knip_power"
NETLIST_FILE = "cell.v"
INSTANCE = "u1"

# The divider's outputs as clocks at half the clock's rate (Q and QB change on every rising edge of CLK, so
# each is a clock of period 2 T): OpenSTA then gives each 1 transition a clock period, duty 0.5. The source is
# the clock port: with the instance's own CLK pin as the source, OpenSTA 3.1.0's timing update never ends.
DIVIDER_ACTIVITY = (f"create_generated_clock -name q -source [get_ports clk] -divide_by 2 [get_pins {INSTANCE}/Q]\n"
                    f"create_generated_clock -name qb -source [get_ports clk] -divide_by 2 -invert "
                    f"[get_pins {INSTANCE}/QB]")


class StaError(RuntimeError):
    """OpenSTA failed, or printed something the check cannot read."""


@dataclass(frozen=True)
class Scenario:
    cell: str
    corner: str
    load_pf: float
    held_d: int | None = None  # tspc_dff holding D at this level; None: D moves once a period (a divider divides)

    @property
    def name(self) -> str:
        return "toggle" if self.held_d is None else f"hold D={self.held_d}"

    @property
    def tag(self) -> str:
        return f"{'toggle' if self.held_d is None else f'hold_D{self.held_d}'}_{self.load_pf * 1e3:g}fF"

    def __str__(self) -> str:
        return f"{self.cell} {self.corner} {self.name} at {self.load_pf * 1e3:g} fF"


def scenarios(corner: str, cells=liberty.CELLS) -> list[Scenario]:
    """Every scenario of the check at one corner."""
    out = [Scenario(cell, corner, c) for cell in cells for c in LOADS_PF]
    if "tspc_dff" in cells:
        out += [Scenario("tspc_dff", corner, LOADS_PF[0], d) for d in (1, 0)]
    return out


@dataclass(frozen=True)
class Power:
    """report_power's Total row (W)."""
    internal: float
    switching: float
    leakage: float
    total: float


@dataclass(frozen=True)
class Finding:
    scenario: Scenario
    sta: Power
    sim_uw: float

    @property
    def sta_uw(self) -> float:
        return self.sta.total * 1e6

    @property
    def limit_uw(self) -> float:
        return max(TOLERANCE * abs(self.sim_uw), FLOOR_FJ / PERIOD_NS)

    @property
    def ok(self) -> bool:
        return abs(self.sta_uw - self.sim_uw) <= self.limit_uw

    def __str__(self) -> str:
        p, diff = self.sta, self.sta_uw - self.sim_uw
        # a share of a power near zero (holding D = 1) says nothing: the floor is the limit there
        share = f" ({diff / self.sim_uw * 100:+.1f} %)" if abs(self.sim_uw) * TOLERANCE > FLOOR_FJ / PERIOD_NS else ""
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.scenario}: OpenSTA {self.sta_uw:.3f} uW (internal "
                f"{p.internal * 1e6:.3f}, switching {p.switching * 1e6:.3f}, leakage {p.leakage * 1e6:.4f}), "
                f"ngspice {self.sim_uw:.3f} uW: {diff:+.3f} uW{share}, limit +-{self.limit_uw:.3f} uW")


# ---------------------------------------------------------------- OpenSTA

def lib_file(cell: str, corner: str, lib_dir: Path | None = None) -> Path:
    """The cell's Liberty file at a corner: the committed one, or the same name in lib_dir. A missing file
    is an error."""
    suffix = "" if corner == "typ" else f"_{corner}"
    path = Path(lib_dir) / f"{cell}{suffix}.lib" if lib_dir else liberty.lib_path(cell, suffix)
    if not path.is_file():
        raise FileNotFoundError(f"no Liberty file {path} for {cell} at {corner}")
    return path


def verilog(cell: str) -> str:
    """One instance of the cell, every pin a port of its own name in lower case."""
    pins = liberty.CELL_FUNCTIONS[cell][1] + ["Q", "QB"]
    ins = [p.lower() for p in liberty.CELL_FUNCTIONS[cell][1]]
    conns = ", ".join(f".{p}({p.lower()})" for p in pins)
    return (f"module {NETLIST_TOP} ({', '.join(p.lower() for p in pins)});\n  input {', '.join(ins)};\n"
            f"  output q, qb;\n  {cell} {INSTANCE} ({conns});\nendmodule\n")


def activity_tcl(s: Scenario) -> str:
    """What the cell does in the simulation, as OpenSTA is told it: D's transitions a clock period (-activity
    counts per period) and the share of time it is high; the divider's outputs as generated clocks."""
    if s.cell == "tspc_div2":
        return DIVIDER_ACTIVITY
    if s.held_d is None:
        return "set_power_activity -input_ports d -activity 1 -duty 0.5"
    return f"set_power_activity -input_ports d -activity 0 -duty {s.held_d}"


BEGIN, END = "<<knip report_power", "knip report_power>>"


def sta_script(s: Scenario, lib: Path, activity: str) -> str:
    """The OpenSTA script, run beside NETLIST_FILE."""
    d_slew = f"set_input_transition {SLEW_NS:g} [get_ports d]\n" if s.cell == "tspc_dff" else ""
    return (f"read_liberty {{{lib}}}\nread_verilog {NETLIST_FILE}\nlink_design {NETLIST_TOP}\n"
            f"create_clock -name clk -period {PERIOD_NS:g} [get_ports clk]\n"
            f"set_clock_transition {SLEW_NS:g} [get_clocks clk]\n{d_slew}"
            f"set_load {s.load_pf:g} [get_ports {{q qb}}]\n{activity}\n"
            f"puts \"{BEGIN}\"\nreport_power -digits 6\nputs \"{END}\"\n")


def sta_power(s: Scenario, lib: Path, activity: str | None = None) -> Power:
    """report_power of the scenario (its own activities unless `activity` TCL is given), in a folder named by
    the script and netlist it runs (one process at a time in it)."""
    sta = kit.tool("sta")
    script = sta_script(s, Path(lib).resolve(), activity_tcl(s) if activity is None else activity)
    netlist = verilog(s.cell)
    folder = WORK / s.cell / s.corner / s.tag / f"sta_{hashlib.sha1((script + netlist).encode()).hexdigest()[:12]}"
    log = folder / "sta.log"
    with kit.file_lock(folder / "run.lock"):
        (folder / NETLIST_FILE).write_text(netlist)
        (folder / "power.tcl").write_text(script)
        code = kit.run([sta, "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder, log=log,
                       timeout_s=STA_TIMEOUT_S)
        text = log.read_text(errors="replace")
    if code != 0:
        raise StaError(f"OpenSTA exited {code} on {s} ({log}):\n{text[-1500:]}")
    return parse_sta_output(text, f"{s} ({log})")


def parse_sta_output(text: str, what: str) -> Power:
    """The report between the markers; OpenSTA printing anything else (a warning, an error) is an error."""
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise StaError(f"{what}: no report_power in OpenSTA's output:\n{text[-1500:]}")
    begin, end = lines.index(BEGIN), lines.index(END)
    others = [ln for ln in lines[:begin] + lines[end + 1:] if ln.strip()]
    if others:
        raise StaError(f"{what}: OpenSTA printed {others[0]!r}")
    return parse_report_power(lines[begin + 1:end], what)


GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
_NUM = r"([-+]?\d+\.\d+e[-+]\d+)"
_PCT = r"(-?\d+\.\d)%"
_LAYOUT = [re.compile(r"Group\s+Internal\s+Switching\s+Leakage\s+Total"),
           re.compile(r"\s+Power\s+Power\s+Power\s+Power \(Watts\)"),
           re.compile(r"-{20,}"),
           *(re.compile(rf"({g})\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_PCT}") for g in GROUPS),
           re.compile(r"-{20,}"),
           re.compile(rf"(Total)\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_PCT}"),
           re.compile(rf"\s+{_PCT}\s+{_PCT}\s+{_PCT}")]


def parse_report_power(lines: list[str], what: str) -> Power:
    """report_power -digits 6 of a design, line by line: the header, each group, the Total and the shares.
    Each row's parts must add up to its total, and the groups to the Total row."""
    if len(lines) != len(_LAYOUT):
        raise StaError(f"{what}: report_power has {len(lines)} lines, not {len(_LAYOUT)}:\n" + "\n".join(lines))
    rows = {}
    for line, pattern in zip(lines, _LAYOUT):
        m = pattern.fullmatch(line)
        if not m:
            raise StaError(f"{what}: cannot read report_power line {line!r}")
        if m.groups() and m.group(1) in (*GROUPS, "Total"):
            rows[m.group(1)] = [float(x) for x in m.groups()[1:5]]
    for name, (internal, switching, leakage, total) in rows.items():
        _same(internal + switching + leakage, total, f"{what}: {name}'s internal + switching + leakage")
    for k, column in enumerate(("internal", "switching", "leakage", "total")):
        _same(sum(rows[g][k] for g in GROUPS), rows["Total"][k], f"{what}: the groups' {column} power")
    return Power(*rows["Total"])


def _same(a: float, b: float, what: str) -> None:
    """Equal but for the report's 6 digits."""
    if abs(a - b) > 1e-5 * max(abs(a), abs(b)) + 1e-15:
        raise StaError(f"{what} {a:.6e} W is not the reported {b:.6e} W")


# ---------------------------------------------------------------- ngspice

def _bench(s: Scenario, dut: bench.Dut, vdd: float) -> list[str]:
    """Supplies, a clock of PERIOD_NS with SLEW_NS edges, D (toggling once a period, or held), the loads and
    the cell."""
    lines = [f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0",
             f"Vclk clk 0 PULSE(0 {vdd:g} {START_NS:g}n {RAMP_NS:.5f}n {RAMP_NS:.5f}n "
             f"{PERIOD_NS / 2 - RAMP_NS:.5f}n {PERIOD_NS:g}n)"]
    if dut.has_d:
        lines.append(f"Vd d 0 {vdd * s.held_d:g}" if s.held_d is not None else
                     f"Vd d 0 PULSE(0 {vdd:g} {D_RAMP_START_NS:g}n {RAMP_NS:.5f}n {RAMP_NS:.5f}n "
                     f"{PERIOD_NS - RAMP_NS:.5f}n {2 * PERIOD_NS:g}n)")
    lines += [f"Cq q 0 {s.load_pf:g}p", f"Cqb qb 0 {s.load_pf:g}p",
              f"Xdut {' '.join(p.lower() for p in dut.ports)} {dut.subckt}"]
    return lines


def window_ns() -> tuple[float, float]:
    """The counted periods."""
    t0 = START_NS + SETTLE_PERIODS * PERIOD_NS
    return t0, t0 + COUNT_PERIODS * PERIOD_NS


def sim_power_uw(s: Scenario) -> float:
    """Mean power drawn from the cell's VDD over the counted periods (uW), after the cell is checked to do
    what the scenario says and to be in its steady state."""
    dut, pvt = bench.extracted(s.cell), libbench.pvt(s.corner)
    t0, t1 = window_ns()
    control = f"tran 1p {t1:g}n 0 {TMAX_PS:g}p\nwrdata power.dat v(q) i(vvdd) i(vvss)"
    deck = sim.deck(f"powercheck {s}", pvt.corner, "\n".join(_bench(s, dut, pvt.vdd_v)),
                    includes=[dut.netlist], control=control)
    folder = WORK / s.cell / s.corner / s.tag
    sim.run(deck, folder, "power")
    data = sim.read_wrdata(folder / "power.dat")
    t, vdd = data["time"] * 1e9, pvt.vdd_v
    _expect_q(s, t, data["v(q)"] / vdd)
    e_vdd = _block_energies_fj(t, -data["i(vvdd)"], vdd)
    _expect_steady(s, e_vdd, _block_energies_fj(t, data["i(vvss)"], vdd))
    return float(np.sum(e_vdd)) / (t1 - t0)          # fJ per ns is uW


def _block_energies_fj(t_ns: np.ndarray, current: np.ndarray, vdd: float) -> np.ndarray:
    """VDD x the charge of `current` in each two-period block of the counted window (fJ), by the trapezoid
    rule on ngspice's own time points."""
    t0, t1 = window_ns()
    edges = t0 + 2 * PERIOD_NS * np.arange(COUNT_PERIODS // 2 + 1)
    ts = np.union1d(edges, t_ns[(t_ns > t0) & (t_ns < t1)])
    i = np.interp(ts, t_ns, current)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(ts) * (i[1:] + i[:-1]) / 2)])
    return np.diff(charge[np.searchsorted(ts, edges)]) * vdd * 1e6      # ns A V = nJ


def _expect_q(s: Scenario, t_ns: np.ndarray, q: np.ndarray) -> None:
    """Q, read at the end of each counted period, alternates (toggling) or holds D; else the energies are of
    another operation."""
    t0, _ = window_ns()
    ends = t0 + PERIOD_NS * np.arange(1, COUNT_PERIODS + 1) - 0.05
    levels = np.interp(ends, t_ns, q)
    if np.any(np.minimum(levels, 1 - levels) > LEVEL_MARGIN):
        raise sim.SimError(f"{s}: Q sits between the rails at a period's end ({np.round(levels, 2)} VDD)")
    bits = levels > 0.5
    does = np.all(bits == bool(s.held_d)) if s.held_d is not None else np.all(bits[1:] != bits[:-1])
    if not does:
        raise sim.SimError(f"{s}: Q reads {bits.astype(int)} at the counted periods' ends, not what the scenario does")


def _expect_steady(s: Scenario, e_vdd: np.ndarray, e_vss: np.ndarray) -> None:
    """Every two-period block draws the same energy, and VDD's equals VSS's (charge is conserved over whole
    periods of a periodic state)."""
    mean = float(np.mean(e_vdd))
    spread = float(np.max(np.abs(e_vdd - mean)))
    if spread > max(STEADY_SHARE * abs(mean), STEADY_FLOOR_FJ):
        raise sim.SimError(f"{s}: not in steady state: two-period energies {np.round(e_vdd, 3)} fJ")
    a, b = float(np.sum(e_vdd)), float(np.sum(e_vss))
    if abs(a - b) > max(STEADY_SHARE * abs(a), STEADY_FLOOR_FJ * len(e_vdd)):
        raise sim.SimError(f"{s}: VDD delivered {a:.3f} fJ and VSS took {b:.3f} fJ over the counted periods: "
                           "not a periodic steady state")


# ---------------------------------------------------------------- the check

def finding(s: Scenario, lib_dir: Path | None = None) -> Finding:
    lib = lib_file(s.cell, s.corner, lib_dir)
    return Finding(s, sta_power(s, lib), sim_power_uw(s))


def check(corners=liberty.LIBERTY_CORNERS, cells=liberty.CELLS, lib_dir: Path | None = None) -> list[Finding]:
    """A Finding for every scenario, the simulations and OpenSTA runs on threads (the job slots bound them).
    Any input missing, any run failing or any output unread raises."""
    todo = [s for corner in corners for s in scenarios(corner, cells)]
    kit.tool("sta")             # a missing tool or file stops the check before anything runs
    for s in todo:
        lib_file(s.cell, s.corner, lib_dir)
    for cell in {s.cell for s in todo}:
        bench.extracted(cell)   # once, before the threads share it
    with cf.ThreadPoolExecutor(max_workers=len(todo)) as pool:
        return list(pool.map(lambda s: finding(s, lib_dir), todo))


if __name__ == "__main__":
    # python -m knip.powercheck [--lib-dir DIR] [corner ...]: every finding; exit 1 if any fails
    kit.force_pdk_env()
    args = sys.argv[1:]
    lib_dir = None
    if "--lib-dir" in args:
        k = args.index("--lib-dir")
        lib_dir, args = Path(args[k + 1]), args[:k] + args[k + 2:]
    found = check(args or liberty.LIBERTY_CORNERS, lib_dir=lib_dir)
    print("\n".join(str(f) for f in found))
    sys.exit(0 if all(f.ok for f in found) else 1)
