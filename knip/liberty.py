"""Liberty for the TSPC row cells, from our own ngspice runs on their Magic R+C netlists (knip.libbench).

Why our own benches: lctime is not served by the package registry we reach, and charlib 1.0.0 needs a
forked PySpice that is only published as a git repository; charlib also writes neither internal nor
leakage power nor min_period. Units and thresholds are the kit library's (read from the spec's
[liberty]): ns, pF, V, uA, pW, energy in pJ; slews 20-80 %, delays 50 %.

What each entry is (every one checked in CI by knip.libcheck on decks of its own):
* CLK -> Q and CLK -> QB delay and transition, rising_edge, non_unate: one transient per (CLK slew, load)
  with the measured output loaded and the other at the smallest load (each output has its own driver,
  so one output's load does not move the other's delay).
* internal_power of Q and QB (related CLK): the energy of the rising CLK edge that switches the outputs,
  (E_VDD + E_VSS) / 2, with the pin's load and the other output at the smallest load, less half of that
  edge's energy with both at the smallest load (the other output's table holds that half), less the load's
  own 1/2 C VDD^2, which OpenSTA adds as switching power: Q's and QB's tables and the switching power of
  their loads add up to the edge's energy. So do the kit's typical tables of sg13g2_inv_1, nand2_1, dlhq_1
  and dfrbpq_1 (flat in load); its dfrbp_1's grow by 1/2 VDD^2 a pF, counted twice by OpenSTA.
* internal_power of CLK by `when` state: rising edges that switch no output (tspc_dff with D = Q), and
  every falling edge, by the state of D and Q, each in its steady state (after a full cycle in that state;
  a fall with D != Q after D moved in a high phase that kept Q); a rising edge that switches Q is 0 here
  (it is the outputs'). Of D (tspc_dff): transitions that are not captured, with CLK high and with CLK low.
* setup/hold (tspc_dff): the D timing at which CLK -> Q has grown by libbench.PUSHOUT over its value
  with D far from the edge (the kit's own criterion), on a 5 x 5 grid of D and CLK slews; never within
  libbench.CLIFF_MARGIN_NS of a timing at which the capture fails in any case an edge can meet
  (libbench.capture_cases: the phase after the edge libbench.CLK_PHASE_NS or the settling time, Q read after
  its falling edge; for hold, D taking the value to hold in the high phase after the edge before or in the
  low phase): there the constraint is the highest boundary plus the margin.
* min_pulse_width: the narrowest CLK high and low pulse, reaching the rail, that still captures
  (toggles), by CLK slew, with table points towards the kink where the ramps take over: the widest over
  every state the pulse can meet (libbench.pulse_states: tspc_dff capturing 1 or 0 or holding; the divider
  from Q = 0 and from Q = 1; each before a phase of libbench.CLK_PHASE_NS and of the settling time).
* min_period: the shortest clock period at which the cell toggles as a divide-by-2 (tspc_div2 as it is,
  tspc_dff with QB wired to D), by knip.division's decision.
* max_transition: the last slew of the tables, where the cell still toggles (checked); max_capacitance
  the last load.
* leakage_power per state (CLK, D, Q), read libbench.LEAK_READ_NS after the last edge; cell_leakage_power
  their mean, as the kit's.
* capacitance: the charge a ramp of CAP_SLEW_NS draws from the pin, / VDD, rising and falling averaged.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, libbench as B, libparse, spec
from .catalog import entry
from .kit import BUILD

# One slew index for every table (CLK and D transitions); the last is max_transition. Five points: setup and
# hold move by tens of ps between 0.02 and 0.3 ns, bent, and a table must hold between its points too.
SLEWS_NS = (0.02, 0.1, 0.3, 0.7, 1.2)
LOADS_PF = (0.001, 0.004, 0.01, 0.025, 0.05)   # output load; the last is max_capacitance
ENERGY_LOAD_PF = LOADS_PF[0]                   # both outputs' load in the CLK and D energy runs
CAP_SLEW_NS = SLEWS_NS[1]

CELLS = ("tspc_dff", "tspc_div2")
LIBERTY_CORNERS = ("typ", "slow")    # the spec's Liberty corners but fast, which is not characterised yet


def corners() -> dict[str, B.Pvt]:
    """File suffix -> corner: the typical file has none, every other Liberty corner its name."""
    return {("" if c == "typ" else f"_{c}"): B.pvt(c) for c in LIBERTY_CORNERS}


@dataclass
class Characterisation:
    dut: str
    pvt: B.Pvt
    delay: dict = field(default_factory=dict)       # (pin, 'rise'|'fall') -> [slew][load]
    transition: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)       # (pin, 'rise'|'fall') -> [slew][load]
    clk_power: dict = field(default_factory=dict)   # when -> {'rise'|'fall': [slew]}
    d_power: dict = field(default_factory=dict)     # 'CLK'|'!CLK' -> {'rise'|'fall': [d slew]}
    setup: dict = field(default_factory=dict)       # 'rise'|'fall' (of D) -> [d slew][clk slew]
    hold: dict = field(default_factory=dict)
    mpw: dict = field(default_factory=dict)         # 'high'|'low' -> [(slew, width)], its own slews
    cap_pf: dict = field(default_factory=dict)
    leakage_pw: dict = field(default_factory=dict)  # when -> pW
    min_period_ns: float = 0.0

    @property
    def cell_leakage_pw(self) -> float:
        return round(float(np.mean(list(self.leakage_pw.values()))), 3)


def load_energy_pj(load_pf: float, pvt: B.Pvt) -> float:
    """The output load's share of an output transition, 1/2 C VDD^2: OpenSTA counts it as switching power, so
    the internal_power tables leave it out."""
    return 0.5 * load_pf * pvt.vdd_v ** 2


def when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def settling(dut: bench.Dut, pvt: B.Pvt, work: Path, jobs: int = 8, progress=None, label: str = "") -> B.Settling:
    """The cell's settling over the tables' loads (libbench.settling): every bench's events wait for it, those
    with the smallest loads (constraints, energies, leakage) for .at(LOADS_PF[0])."""
    return B.drive(dut, pvt, work, {"settle": B.settling(dut, pvt, (LOADS_PF[0], LOADS_PF[-1]))}, jobs, progress,
                   label)["settle"]


def characterise(dut: bench.Dut, pvt: B.Pvt, work: Path, jobs: int = 8, progress=None) -> Characterisation:
    """Every bench of one cell at one corner: the cell's settling first, then every table's searches side
    by side (knip.libbench.drive), the divider runs of min_period and the slew reach beside them."""
    work = Path(work)
    label = f"{dut.name} {pvt.lib_name}"
    with cf.ThreadPoolExecutor(max_workers=2) as side:
        reach = side.submit(B.toggles_at_slew, dut, pvt, SLEWS_NS[-1], work)
        # a log bisection, one run a step, to (16 / 0.5)^(1/1024): 0.34 %
        fmax = side.submit(B.fmax_hz, dut, pvt, work, 0.5e9, 16e9, 10, 1)
        settle = settling(dut, pvt, work, jobs, progress, label)
        quiet = settle.at(LOADS_PF[0])
        searches = {}
        if dut.has_d:
            for hold in (False, True):
                for rises in (True, False):
                    searches[("hold" if hold else "setup", rises)] = B.constraint_table(dut, pvt, SLEWS_NS, rises,
                                                                                       hold, quiet)
        for high in (True, False):
            searches[("mpw", high)] = B.min_pulse_table(dut, pvt, SLEWS_NS, high, quiet)
        for pin in ("Q", "QB"):
            for i, s in enumerate(SLEWS_NS):
                for j, c in enumerate(LOADS_PF):
                    searches[("arc", pin, i, j)] = B.arc_point(dut, pvt, s, c, pin, LOADS_PF[0], settle)
        for i, s in enumerate(SLEWS_NS):
            searches[("clk", i)] = B.clock_energy(dut, pvt, s, ENERGY_LOAD_PF)
            if dut.has_d:
                searches[("d", i)] = B.d_energy(dut, pvt, s, ENERGY_LOAD_PF)
        for pin in ("CLK", "D"):
            if pin in dut.ports:
                searches[("cap", pin)] = B.pin_cap_pf(dut, pvt, pin, CAP_SLEW_NS, quiet)
        for state in B.leakage_states(dut):
            searches[("leak", when(state))] = B.leakage_pw(dut, pvt, state, quiet)
        r = B.drive(dut, pvt, work, searches, jobs, progress, label)
        if not reach.result():
            raise B.sim.SimError(f"{label} does not toggle with {SLEWS_NS[-1]} ns CLK edges, the last slew of its "
                                 "tables: lower SLEWS_NS[-1]")
        r[("fmax",)] = fmax.result()

    out = Characterisation(dut.name, pvt)
    grid = lambda f: [[f(i, j) for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
    for pin in ("Q", "QB"):
        for d in ("rise", "fall"):
            out.delay[(pin, d)] = grid(lambda i, j: r[("arc", pin, i, j)].delay_ns[(pin, d)])
            out.transition[(pin, d)] = grid(lambda i, j: r[("arc", pin, i, j)].slew_ns[(pin, d)])
        # the edge that raises Q lowers QB: Q's rise_power and QB's fall_power share it
        for d, q_edge in (("rise", "rise"), ("fall", "fall")) if pin == "Q" else (("fall", "rise"), ("rise", "fall")):
            out.power[(pin, d)] = grid(lambda i, j: r[("arc", pin, i, j)].edge_pj[q_edge]
                                       - r[("arc", "Q", i, 0)].edge_pj[q_edge] / 2 - load_energy_pj(LOADS_PF[j], pvt))
    clk = [r[("clk", i)] for i in range(len(SLEWS_NS))]
    for key in clk[0]:
        edge, state = key
        out.clk_power.setdefault(state, {})[edge] = [c[key] for c in clk]
    if dut.has_d:
        d = [r[("d", i)] for i in range(len(SLEWS_NS))]
        for edge, clk_state in d[0]:
            out.d_power.setdefault(clk_state, {})[edge] = [x[(edge, clk_state)] for x in d]
        for kind, table in (("setup", out.setup), ("hold", out.hold)):
            for rises in (True, False):
                table["rise" if rises else "fall"] = r[(kind, rises)]
    out.mpw = {("high" if h else "low"): r[("mpw", h)] for h in (True, False)}
    out.cap_pf = {k[1]: v for k, v in r.items() if k[0] == "cap"}
    out.leakage_pw = {k[1]: v for k, v in sorted(r.items(), key=lambda kv: str(kv[0])) if k[0] == "leak"}
    out.min_period_ns = round(1e9 / r[("fmax",)], 4)
    return out


def print_progress(what: str) -> None:
    print(what, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- Liberty text

CELL_FUNCTIONS = {
    # cell -> (next_state of its ff group, input pins)
    "tspc_dff": ("D", ["CLK", "D"]),
    "tspc_div2": ("IQN", ["CLK"]),
}


def _index(values) -> str:
    return '"' + ", ".join(f"{v:g}" for v in values) + '"'


def _values(rows) -> str:
    if rows and isinstance(rows[0], (list, tuple)):
        return ", \\\n            ".join('"' + ", ".join(f"{v:.6f}" for v in r) + '"' for r in rows)
    return '"' + ", ".join(f"{v:.6f}" for v in rows) + '"'


def _table(name: str, template: str, rows, indent: str = "        ") -> list[str]:
    return [f"{indent}{name} ({template}) {{", f"{indent}  values ({_values(rows)});", f"{indent}}}"]


def _templates() -> list[str]:
    n, m = len(SLEWS_NS), len(LOADS_PF)
    o = []
    for kind, name in (("lu_table_template", f"delay_{n}x{m}"), ("power_lut_template", f"energy_{n}x{m}")):
        var1 = "input_net_transition" if kind == "lu_table_template" else "input_transition_time"
        o += [f"  {kind} ({name}) {{", f"    variable_1 : {var1};", "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({_index(SLEWS_NS)});", f"    index_2 ({_index(LOADS_PF)});", "  }"]
    o += [f"  power_lut_template (energy_{n}) {{", "    variable_1 : input_transition_time;",
          f"    index_1 ({_index(SLEWS_NS)});", "  }",
          f"  lu_table_template (constraint_{n}x{n}) {{", "    variable_1 : constrained_pin_transition;",
          "    variable_2 : related_pin_transition;",
          f"    index_1 ({_index(SLEWS_NS)});", f"    index_2 ({_index(SLEWS_NS)});", "  }",
          "  lu_table_template (mpw) {", "    variable_1 : constrained_pin_transition;",
          f"    index_1 ({_index(SLEWS_NS)});", "  }"]
    return o


def library_text(chars: list[Characterisation], area_um2: dict[str, float], pvt: B.Pvt) -> str:
    """One Liberty library with the characterised cells at one corner (the spec's units and thresholds)."""
    lib = spec.load()["liberty"]
    name = f"knip_{'_'.join(c.dut for c in chars)}_{pvt.lib_name}"
    cap_unit = lib["capacitive_load_unit"]
    o = [f"library ({name}) {{",
         '  comment : "KNIP TSPC row cells: knip.liberty, ngspice on Magic R+C netlists";',
         "  delay_model : table_lookup;", f"  capacitive_load_unit ({cap_unit[0]},{cap_unit[1]});",
         f'  current_unit : "{lib["current_unit"]}";', f'  leakage_power_unit : "{lib["leakage_power_unit"]}";',
         f'  time_unit : "{lib["time_unit"]}";', f'  voltage_unit : "{lib["voltage_unit"]}";']
    for edge in ("fall", "rise"):
        o += [f"  input_threshold_pct_{edge} : {lib['input_threshold_pct']};",
              f"  output_threshold_pct_{edge} : {lib['output_threshold_pct']};",
              f"  slew_lower_threshold_pct_{edge} : {lib['slew_lower_threshold_pct']};",
              f"  slew_upper_threshold_pct_{edge} : {lib['slew_upper_threshold_pct']};"]
    o += [f"  slew_derate_from_library : {lib['slew_derate_from_library']:g};", "  nom_process : 1;",
          f"  nom_temperature : {pvt.corner.temp_c:g};", f"  nom_voltage : {pvt.vdd_v:g};",
          f"  operating_conditions ({name}) {{", "    process : 1;",
          f"    temperature : {pvt.corner.temp_c:g};", f"    voltage : {pvt.vdd_v:g};", "  }",
          f"  default_operating_conditions : {name};",
          f"  voltage_map (VDD, {pvt.vdd_v:g});", "  voltage_map (VSS, 0);", *_templates()]
    for c in chars:
        o += _cell_text(c, area_um2[c.dut])
    o += ["}", ""]
    return "\n".join(o)


def _cell_text(c: Characterisation, area: float) -> list[str]:
    n, m = len(SLEWS_NS), len(LOADS_PF)
    next_state, inputs = CELL_FUNCTIONS[c.dut]
    o = [f"  cell ({c.dut}) {{", f"    area : {area:.4f};", f"    cell_leakage_power : {c.cell_leakage_pw:.3f};"]
    for state, value in c.leakage_pw.items():
        o += ["    leakage_power () {", f"      value : {value:.3f};", f'      when : "{state}";', "    }"]
    o += ['    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";', "    }",
          '    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";', "    }",
          "    ff (IQ, IQN) {", '      clocked_on : "CLK";', f'      next_state : "{next_state}";', "    }"]
    for pin in inputs:
        o += [f"    pin ({pin}) {{", '      direction : "input";', '      related_ground_pin : "VSS";',
              '      related_power_pin : "VDD";', f"      capacitance : {c.cap_pf[pin]:.6f};",
              f"      max_transition : {(SLEWS_NS if pin == 'CLK' else SLEWS_NS)[-1]:g};"]
        if pin == "CLK":
            o += ["      clock : true;", f"      min_period : {c.min_period_ns:.4f};",
                  "      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
            for kind, which in (("rise_constraint", "high"), ("fall_constraint", "low")):
                slews, widths = zip(*c.mpw[which])
                o += [f"        {kind} (mpw) {{", f"          index_1 ({_index(slews)});",
                      f"          values ({_values(widths)});", "        }"]
            o += ["      }"]
            for state, edges in c.clk_power.items():
                o += ["      internal_power () {", f'        when : "{state}";']
                for edge in ("rise", "fall"):
                    if edge in edges:
                        o += _table(f"{edge}_power", f"energy_{n}", edges[edge])
                    else:   # this edge switches the outputs: their tables hold its energy
                        o += [f"        {edge}_power (scalar) {{", '          values ("0");', "        }"]
                o += ["      }"]
        else:
            for kind, table in (("setup_rising", c.setup), ("hold_rising", c.hold)):
                o += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind};"]
                o += _table("rise_constraint", f"constraint_{n}x{n}", table["rise"])
                o += _table("fall_constraint", f"constraint_{n}x{n}", table["fall"])
                o += ["      }"]
            for state, edges in c.d_power.items():
                o += ["      internal_power () {", f'        when : "{state}";']
                for edge in ("rise", "fall"):
                    o += _table(f"{edge}_power", f"energy_{n}", edges[edge])
                o += ["      }"]
        o += ["    }"]
    for pin, func in (("Q", "IQ"), ("QB", "IQN")):
        o += [f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{func}";',
              '      related_ground_pin : "VSS";', '      related_power_pin : "VDD";',
              f"      max_capacitance : {LOADS_PF[-1]:g};",
              "      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;",
              "        timing_sense : non_unate;"]
        o += _table("cell_rise", f"delay_{n}x{m}", c.delay[(pin, "rise")])
        o += _table("rise_transition", f"delay_{n}x{m}", c.transition[(pin, "rise")])
        o += _table("cell_fall", f"delay_{n}x{m}", c.delay[(pin, "fall")])
        o += _table("fall_transition", f"delay_{n}x{m}", c.transition[(pin, "fall")])
        o += ["      }", "      internal_power () {", '        related_pin : "CLK";']
        o += _table("rise_power", f"energy_{n}x{m}", c.power[(pin, "rise")])
        o += _table("fall_power", f"energy_{n}x{m}", c.power[(pin, "fall")])
        o += ["      }", "    }"]
    o += ["  }"]
    return o


def read_table(lib_text: str, cell: str, pin: str, table: str, timing_type: str | None = None) -> np.ndarray:
    """The values of the first table of that name under a pin of a cell (in a timing group of
    timing_type, if given)."""
    select = {"timing_type": timing_type} if timing_type else {}
    return np.atleast_2d(libparse.pin_table(libparse.parse(lib_text), cell, pin, table, **select).values)


def lib_path(cell: str, suffix: str) -> Path:
    from .kit import CELLS as CELL_DIR
    return CELL_DIR / cell / f"{cell}{suffix}.lib"


def area_um2(cell: str) -> float:
    from .views import boundary
    x0, y0, x1, y1 = boundary(entry(cell).build())
    return round((x1 - x0) * (y1 - y0), 4)


def generate(cells=CELLS, suffixes=None, jobs: int = 8) -> dict[Path, str]:
    """Characterise every cell at its corners, the cell-corners side by side (the job slots bound the
    simulations): {path: text} of cells/<cell>/<cell>[_<corner>].lib and, from the typical library, the
    Verilog model cells/<cell>/<cell>.v (nothing is written here)."""
    by_suffix = corners()
    for cell in cells:
        if cell not in CELLS:
            raise KeyError(f"{cell!r} is not a row cell with a Liberty view; those are {', '.join(CELLS)}")
    duts = {cell: bench.extracted(cell) for cell in cells}
    jobs_of = [(cell, suffix) for cell in cells for suffix in (suffixes if suffixes is not None else by_suffix)]

    def one(cell: str, suffix: str) -> Characterisation:
        pvt = by_suffix[suffix]
        started = time.monotonic()
        c = characterise(duts[cell], pvt, BUILD / "liberty" / cell / pvt.lib_name, jobs, print_progress)
        mid = len(SLEWS_NS) // 2, len(LOADS_PF) // 2
        print(f"{cell} {pvt.lib_name}: CLK->Q rise/fall {c.delay[('Q', 'rise')][mid[0]][mid[1]]:.4f}/"
              f"{c.delay[('Q', 'fall')][mid[0]][mid[1]]:.4f} ns, min_period {c.min_period_ns} ns, "
              f"{time.monotonic() - started:.0f} s", flush=True)
        return c

    with cf.ThreadPoolExecutor(max_workers=len(jobs_of)) as pool:
        found = dict(zip(jobs_of, pool.map(lambda cs: one(*cs), jobs_of)))
    texts = {}
    for (cell, suffix), c in found.items():
        lib = library_text([c], {cell: area_um2(cell)}, by_suffix[suffix])
        texts[lib_path(cell, suffix)] = lib
        if suffix == "":
            texts[lib_path(cell, "").with_suffix(".v")] = verilog_text(cell, lib)
    return texts


def write_all(cells=CELLS, suffixes=None, jobs: int = 8) -> list[Path]:
    """generate() and write its files, only once every bench has run (nothing half-written)."""
    texts = generate(cells, suffixes, jobs)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


VERILOG = """// {cell}: behavioural model of the KNIP TSPC {what}, rising edge.
// Specify values: the typical-corner Liberty ({cell}.lib, written by knip.liberty from ngspice runs on the
// Magic R+C netlist): delays at CLK slew {slew:g} ns and load {load:g} pF, the worst setup and hold of the
// tables, the pulse widths at the fastest CLK slew.{note}
`timescale 1ns/1ps
module {cell} ({ports});
  input CLK;{d_decl}
  output Q, QB;
  reg IQ;
  reg notifier;
{body}
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;
  assign QB = ~IQ;
  specify
    {q_path} = ({q_r:.4f}, {q_f:.4f});
    {qb_path} = ({qb_r:.4f}, {qb_f:.4f});{checks}
    $width(posedge CLK, {mpw_high:.4f}, 0, notifier);
    $width(negedge CLK, {mpw_low:.4f}, 0, notifier);
    $period(posedge CLK, {period:.4f}, notifier);
  endspecify
endmodule
"""


def verilog_text(cell: str, lib_text: str) -> str:
    """The cell's behavioural model, its specify values read from its typical Liberty."""
    mid = len(SLEWS_NS) // 2, len(LOADS_PF) // 2
    at_mid = lambda pin, table: float(read_table(lib_text, cell, pin, table)[mid[0]][mid[1]])
    period = float(re.search(r"min_period : ([0-9.]+);", lib_text).group(1))
    has_d = cell == "tspc_dff"
    checks = ""
    if has_d:
        worst = lambda kind: max(float(np.max(read_table(lib_text, cell, "D", f"{t}_constraint", kind)))
                                 for t in ("rise", "fall"))
        checks = (f"\n    $setup(D, posedge CLK, {max(worst('setup_rising'), 0.0):.4f}, notifier);"
                  f"\n    $hold(posedge CLK, D, {max(worst('hold_rising'), 0.0):.4f}, notifier);")
    mpw = lambda which: float(read_table(lib_text, cell, "CLK", which)[0][0])
    return VERILOG.format(
        cell=cell, what="D flip-flop" if has_d else "divide-by-2 (QB's value fed back to D inside the cell)",
        slew=SLEWS_NS[mid[0]], load=LOADS_PF[mid[1]],
        note="" if has_d else "\n// The silicon powers up in either state; the model starts at Q = 0 so that it toggles.",
        ports="CLK, D, Q, QB" if has_d else "CLK, Q, QB", d_decl="\n  input D;" if has_d else "",
        body=("  always @(posedge CLK) IQ <= D;" if has_d else "  initial IQ = 1'b0;\n  always @(posedge CLK) IQ <= ~IQ;"),
        q_path="(posedge CLK => (Q +: D))" if has_d else "(CLK => Q)",
        qb_path="(posedge CLK => (QB -: D))" if has_d else "(CLK => QB)",
        q_r=at_mid("Q", "cell_rise"), q_f=at_mid("Q", "cell_fall"), qb_r=at_mid("QB", "cell_rise"),
        qb_f=at_mid("QB", "cell_fall"), checks=checks, mpw_high=mpw("rise_constraint"), mpw_low=mpw("fall_constraint"),
        period=period)


def cpu_s() -> float:
    """CPU seconds of this process and of every tool it waited for (ngspice, Magic)."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


if __name__ == "__main__":
    from .kit import force_pdk_env
    force_pdk_env()
    # python -m knip.liberty [cell ...] [--typ | --slow]
    picked = [a for a in sys.argv[1:] if not a.startswith("--")]
    only = [a[2:] for a in sys.argv[1:] if a.startswith("--")]
    started = time.monotonic()
    write_all(picked or CELLS, [("" if c == "typ" else f"_{c}") for c in only] or None)
    print(f"Liberty written in {time.monotonic() - started:.0f} s, {cpu_s():.0f} CPU-s")
