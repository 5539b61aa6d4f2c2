"""The comparison of the rivals: one table, plots, the short committed summary, and the datasheets'
measured sections, all written from reports/measurements.json (knip.measurements; no figure typed by
hand, corners described by what the measurements state about them)."""
from __future__ import annotations

import math
from pathlib import Path

from . import bench, divbench, measurements, spec
from .bench import EXTRACTOR
from .charz import RIVALS
from .kit import BUILD, ROOT

REPORT = BUILD / "report"
COMMITTED = ROOT / "reports" / "comparison.md"
DEFAULT_CORNERS = tuple(spec.corner_set("default"))
TYPICAL = "typ"            # the spec's typical corner: the recommendation compares power there
BASELINE = spec.baseline()["name"]

# Context only: other processes, other circuits; never compared as if on SG13G2.
CONTEXT = [
    ("\"A 24 GHz programmable frequency divider in 65-nm CMOS\", sections 2.1 (pseudo-differential latch ÷2) "
     "and 3, Table 1", "65 nm CMOS",
     "16-32 GHz input at 200 mV (post-layout simulation); whole divider 7.3 mA from 1.2 V (8.76 mW)"),
    ("\"A Dynamic-Logic Frequency Divider for 5-GHz WLAN\", abstract: dynamic-logic (TSPC) divider", "0.18 um CMOS",
     "5.15-5.825 GHz; 3.6 mW at 1.8 V; 0.285 mm2"),
]


def load(path: Path = measurements.PATH) -> dict[tuple[str, str], dict]:
    """{(rival, corner): quantities} of every rival in the measurements file, at every corner it holds."""
    return {k: v for k, v in measurements.by_cell_corner(measurements.load(path)).items() if k[0] in RIVALS}


def _sense_mv() -> float:
    return spec.checks()["sensitivity_point_mv"]


def ghz(v: float) -> str:
    """A frequency to three significant digits, four from 100 GHz (0.64, 3.83, 66.9, 102.8)."""
    return f"{v:.1f}" if v >= 100 else f"{v:.3g}"


def _num(v: float | None, digits: int = 3) -> str:
    """`digits` significant digits, never in exponent form (0.0500 mA and 1090 fJ alike)."""
    if v is None:
        return "-"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(v)))) if v else 0
    return f"{v:.{decimals}f}"


def _mv(v: float) -> str:
    return f"{v * 1e3:.0f} mV"


def band_text(r: dict) -> str:
    """The 200 mV band, its lower edge marked "<=" when it is the grid's lowest point (divides lower still)."""
    lo, hi = r["band200_min_ghz"], r["band200_max_ghz"]
    if lo is None or hi is None:
        return "none"
    return f"{'<=' if r['band200_min_on_grid_floor'] else ''}{ghz(lo)}-{ghz(hi)}"


def toggle_text(r: dict) -> str:
    """Highest toggle rate with its amplitude, and what ends it when the output swing does before division."""
    amp = _mv(r["toggle_amp_v"])
    if not r["toggle_ghz"]:
        return f"does not divide at {amp}"
    if r["toggle_limit"] == "swing":
        return f"{ghz(r['toggle_ghz'])} ({amp}, swing; divides to {ghz(r['toggle_division_ghz'])})"
    return f"{ghz(r['toggle_ghz'])} ({amp})"


def self_osc_text(r: dict) -> str:
    if r["self_osc_ghz"] is None:
        return f"none above {ghz(r['self_osc_bound_ghz'])}"
    return f"{ghz(r['self_osc_ghz'])} ({r['self_osc_sense']})"


def _delay_text(r: dict) -> str:
    return "-" if r["delay_ps"] is None else f"{r['delay_ps']:.1f}"


def corner_text(results: dict, corner: str) -> str:
    """The corner as the measurements state it: model sections and temperature (supplies are per rival)."""
    rs = [r for (_, c), r in results.items() if c == corner]
    libs = " or ".join(sorted({r["corner_libs"] for r in rs}))
    temps = " or ".join(f"{t:g} C" for t in sorted({r["temp_c"] for r in rs}))
    return f"{corner} = {libs}, {temps}"


def supply_text(results: dict, corners) -> str:
    """How the supplies (and with them the clock common modes) of the later corners stand to the first's."""
    first, parts = corners[0], []
    for corner in corners[1:]:
        ratios = {round(r[q] / results[(n, first)][q], 3) for (n, c), r in results.items()
                  if c == corner and (n, first) in results for q in ("vdd_v", "ck_dc_v")}
        if len(ratios) == 1:
            parts.append(f"at {corner} every supply and clock common mode is {ratios.pop():.2f} x {first}'s")
    return "; ".join(parts)


def toggle_ratio_text(results: dict, corners, name: str = "tspc_div2") -> str:
    """A rival's highest toggle rate against the kit flop's on this bench (and on the row bench)."""
    shared = [(c, results[(name, c)]["toggle_ratio_to_baseline"]) for c in corners
              if (name, c) in results and results[(name, c)].get("toggle_ratio_to_baseline") is not None]
    if not shared:
        return ""
    text = (f"Against the kit flop wired as a ÷2 ({BASELINE}) on this bench, {name} toggles "
            + " and ".join(f"{v:.2f}x as fast at {c}" for c, v in shared))
    row = [(c, results[(name, c)]["row_toggle_ratio_to_baseline"]) for c in corners
           if results.get((name, c), {}).get("row_toggle_ratio_to_baseline") is not None]
    if row:
        text += (" (on the square-clock row bench of its datasheet: "
                 + " and ".join(f"{v:.2f}x at {c}" for c, v in row) + ")")
    return text + "."


def table(results: dict, corners=DEFAULT_CORNERS) -> str:
    head = ("| rival | corner | supply V | clock CM V | point GHz | current mA | power mW | energy fJ/cycle "
            "| swing Q-QB p-p V | delay ps | self-osc. GHz | toggle GHz | "
            f"{_sense_mv():g} mV band GHz | area um2 | GHz/mW |")
    lines = [head, "|" + "---|" * 15]
    for name in RIVALS:
        for corner in corners:
            r = results.get((name, corner))
            if r is None:
                continue
            lines.append(f"| {name} | {corner} | {r['vdd_v']:.2f} | {r['ck_dc_v']:.3f} | {r['point_ghz']:g} "
                         f"| {_num(r['i_ma'])} | {_num(r['p_mw'])} | {_num(r['energy_fj'])} | {r['swing_v']:.3f} "
                         f"| {_delay_text(r)} | {self_osc_text(r)} | {toggle_text(r)} | {band_text(r)} "
                         f"| {r['area_um2']:.1f} | {_num(r['ghz_per_mw'])} |")
    return "\n".join(lines)


def recommendation(results: dict) -> str:
    """Which first stage for a 24 GHz PLL and for a 77 GHz PLL after a ÷2 (38.5 GHz), from the numbers:
    the rival with the lowest power at typ whose 200 mV band holds the frequency at every default corner,
    else the one whose band reaches highest at its worse corner."""
    mv = f"{_sense_mv():g} mV"

    def band(name: str, corner: str) -> tuple[float, float] | None:
        r = results.get((name, corner))
        return (r["band200_min_ghz"], r["band200_max_ghz"]) if r and r["band200_max_ghz"] is not None else None

    def covers(name: str, f: float) -> bool:
        return all(band(name, c) and band(name, c)[0] <= f <= band(name, c)[1] for c in DEFAULT_CORNERS)

    def verdict(f: float) -> str:
        ok = [n for n in RIVALS if covers(n, f)]
        if ok:
            best = min(ok, key=lambda n: results[(n, TYPICAL)]["p_mw"])
            return (f"at {f:g} GHz take **{best}**: its {mv} band holds {f:g} GHz at {' and '.join(DEFAULT_CORNERS)} "
                    f"({_num(results[(best, TYPICAL)]['p_mw'])} mW at {TYPICAL})")
        reach = {n: min(band(n, c)[1] if band(n, c) else 0.0 for c in DEFAULT_CORNERS) for n in RIVALS}
        best = max(reach, key=reach.get)
        return (f"at {f:g} GHz none of the rivals divides a {mv} input at {' and '.join(DEFAULT_CORNERS)}; the closest "
                f"is **{best}**, whose {mv} band ends at {ghz(reach[best])} GHz at its worse corner, so this stage "
                f"needs a larger drive than {mv} or a faster rival")
    return ("**Which first stage.** A 24 GHz radar PLL: " + verdict(24.0) + ". A 77 GHz radar PLL divided by 2 "
            "first (38.5 GHz into this stage): " + verdict(38.5) + ". Figures are from the extracted netlists "
            f"({EXTRACTOR}); the reference papers' numbers are context only (other processes).")


def transient_wave(name: str, r: dict) -> bench.Wave:
    """A rival at its committed highest toggle rate and amplitude at typ, simulated for the plot (the
    bench's run there: memoised where the characterisation or a check ran it)."""
    from . import charz, sim
    f = r["toggle_ghz"] * 1e9
    return divbench.simulate(charz.dut_of(charz.rival(name)), sim.corner(TYPICAL), REPORT / "sim" / name, f,
                             r["toggle_amp_v"])


def plots(results: dict, corners=DEFAULT_CORNERS) -> list[Path]:
    """Sensitivity curves per corner, toggle rate and power against area, and each rival's transient at
    its highest toggle rate at typ."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    REPORT.mkdir(parents=True, exist_ok=True)
    made = []

    def plain_log(ax) -> None:
        """Log axes labelled 0.1, 1, 10 rather than powers of ten; an axis spanning less than a decade has
        its intermediate ticks labelled too."""
        ax.set_xscale("log"), ax.set_yscale("log")
        for axis in (ax.xaxis, ax.yaxis):
            axis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}"))
            axis.set_minor_formatter(matplotlib.ticker.LogFormatter(labelOnlyBase=False, minor_thresholds=(1, 0.4)))

    def save(fig, name: str) -> None:
        path = REPORT / name
        fig.tight_layout()
        fig.savefig(path, dpi=110)
        plt.close(fig)
        made.append(path)

    for corner in corners:
        fig, ax = plt.subplots(figsize=(7, 4.5))
        for name in RIVALS:
            r = results.get((name, corner))
            pts = [(f, a * 1e3) for f, a in r["curve"] if a is not None] if r else []
            if pts:
                ax.plot(*zip(*pts), marker="o", label=name)
        ax.axhline(_sense_mv(), color="k", ls="--", lw=1, label=f"{_sense_mv():g} mV")
        plain_log(ax)          # CMOS rivals live at 0.5-5 GHz, ECL up to 100: one decade each
        ax.set_xlabel("input frequency (GHz)")
        ax.set_ylabel("minimum input amplitude (mV)")
        ax.set_title(f"Input sensitivity, {corner_text(results, corner)}, extracted ({EXTRACTOR.split(' (')[0]})",
                     fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        save(fig, f"sensitivity_{corner}.png")

    # rivals span 40-2000 um2, 1-100 GHz and 0.02-30 mW: log axes show every one of them
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
    colours = {name: f"C{i}" for i, name in enumerate(RIVALS)}
    markers = "osd^v"
    for (name, corner), r in sorted(results.items()):
        if corner in corners and r["area_um2"]:
            style = dict(color=colours[name], marker=markers[list(corners).index(corner) % len(markers)],
                         label=f"{name} {corner}")
            if r["toggle_ghz"]:
                a1.scatter(r["area_um2"], r["toggle_ghz"], **style)
            a2.scatter(r["area_um2"], r["p_mw"], **style)
    a1.set_ylabel("highest toggle rate (GHz)")
    a2.set_ylabel("power at the stated point (mW)")
    for a in (a1, a2):
        plain_log(a)
        a.set_xlabel("area (um2)")
        a.grid(True, which="both", alpha=0.3)
    a2.legend(fontsize=7)
    save(fig, "toggle_power_area.png")

    for name in RIVALS:
        r = results.get((name, TYPICAL))
        if not r or not r["toggle_ghz"]:
            continue
        w = transient_wave(name, r)
        f_ghz = r["toggle_ghz"]
        t = w.t * 1e12
        keep = t >= t[-1] - 8e3 / f_ghz            # the last 8 input periods
        fig, ax = plt.subplots(figsize=(7, 3))
        ax.plot(t[keep], w.q[keep])
        ax.set_xlabel("time (ps)")
        ax.set_ylabel("Q - QB (V)" if "QB" in RIVALS[name].pins else "Q - VDD/2 (V)")     # as bench.Wave.q
        ax.set_title(f"{name}, {TYPICAL}, at its highest toggle rate {ghz(f_ghz)} GHz")
        ax.grid(True, alpha=0.3)
        save(fig, f"transient_{name}.png")
    return made


def summary(results: dict, corners=DEFAULT_CORNERS) -> str:
    ctx = "\n".join(f"| {a} | {b} | {c} |" for a, b, c in CONTEXT)
    supplies = supply_text(results, corners)
    floor, division_floor = divbench.SWING_FLOOR, divbench.DIVISION_FLOOR
    return "\n".join([
        "# KNIP first-stage divider comparison", "",
        f"Every figure is from the extracted netlist ({EXTRACTOR}), simulated in ngspice with the kit's models, "
        "and read from `reports/measurements.json`. Corners: "
        + "; ".join(corner_text(results, c) for c in corners) + (f"; {supplies}" if supplies else "") + ". "
        "Input amplitude is the differential peak (CK-CKB) for CML/ECL and, for CMOS, the single-ended peak around "
        "the clock's DC level (VDD/2); 'clock CM' is that common mode or DC level at the corner. Each output carries "
        f"{divbench.LOAD_F * 1e15:g} fF. Current, power, energy per output cycle (two input periods), Q-QB swing "
        "and clock-to-Q delay are taken at the input frequency in 'point', at the toggle amplitude; power is the "
        "divider's own supply (the VB reference has its own). The highest toggle rate ends where division does, "
        f"or, marked 'swing', where the output Q-QB swing falls below {floor:g} x VDD while it still divides (to the "
        f"rate after 'divides to', judged at {division_floor:g} x VDD); GHz/mW is that rate per mW at the point. "
        "Self-oscillation is the output frequency with the clock held at its common mode; 'none above' gives the "
        f"lowest rate the run would have seen. A {_sense_mv():g} mV band starting with '<=' starts at the grid's "
        "lowest point and divides lower still.", "",
        table(results, corners), "", toggle_ratio_text(results, corners), "", recommendation(results), "",
        "Context only, from the reference papers (other processes, not comparable figures):", "",
        "| work | node | figures |", "|---|---|---|", ctx, ""])


def write(corners=DEFAULT_CORNERS, path: Path = measurements.PATH) -> Path:
    """build/report/report.md: the summary and every plot, at these corners, from the measurements file."""
    corners = tuple(corners)
    results = {k: v for k, v in load(path).items() if k[1] in corners}
    if not results:
        raise FileNotFoundError(f"no figure of the rivals at {', '.join(corners)} in {path}; "
                                "run `make characterise` first")
    images = plots(results, corners)
    full = summary(results, corners) + "\n## Plots\n\n" + "\n".join(f"![{p.stem}]({p.name})" for p in images) + "\n"
    (REPORT / "report.md").write_text(full)
    return REPORT / "report.md"


def plot_links(name: str, corners=DEFAULT_CORNERS) -> str:
    """Markdown links from a datasheet (cells/<cell>/) to the report's plots of a rival."""
    return ", ".join([f"[sensitivity {c}](../../build/report/sensitivity_{c}.png)" for c in corners]
                     + [f"[transient](../../build/report/transient_{name}.png)"])


def _common_mode_note(name: str, res: dict) -> str:
    """How the clock's common mode follows the supply over the corners: the figures at the lower supplies
    are taken at the lower common mode."""
    levels = ", ".join(f"{r['ck_dc_v']:.3f} V at {c} (supply {r['vdd_v']:.2f} V)" for c, r in res.items())
    what = ("The clock's DC level (the single-ended clock swings around it)" if RIVALS[name].family == "cmos"
            else "The clock's common mode")
    if len({round(r["ck_dc_v"] / r["vdd_v"], 3) for r in res.values()}) == 1 and len(res) > 1:
        return (f"{what} scales with the supply like every DC level of the bench: {levels}; the figures at the "
                "lower supply are taken at that lower level.")
    return f"{what}: {levels}."


def measured_rows(name: str, corners=DEFAULT_CORNERS, path: Path = measurements.PATH) -> list[str]:
    """The measured table of a rival's datasheet (shared first-stage bench), from the measurements file."""
    found = load(path)
    res = {c: found[(name, c)] for c in corners if (name, c) in found}
    if not res:
        return ["(not characterised yet: run `make characterise`)"]
    rows = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]

    def row(label, fn):
        rows.append(f"| {label} | " + " | ".join(fn(res[c]) if c in res else "-" for c in corners) + " |")

    amp = "CK-CKB peak" if RIVALS[name].differential else "peak around the clock's DC level"
    row("corner (MOS / HBT / RES, temperature, supply)", lambda r: f"{r['corner_libs']}, {r['temp_c']:g} C, {r['vdd_v']:.2f} V")
    row("clock common mode (V)", lambda r: f"{r['ck_dc_v']:.3f}")
    row(f"point of the figures below (input frequency, amplitude as {amp})",
        lambda r: f"{r['point_ghz']:g} GHz, {_mv(r['point_amp_v'])}")
    row("supply current (mA)", lambda r: _num(r["i_ma"]))
    row("power (mW)", lambda r: _num(r["p_mw"]))
    row("energy per output cycle (fJ, supply)", lambda r: _num(r["energy_fj"]))
    row("output swing Q, single-ended p-p (V)", lambda r: f"{r['swing_se_v']:.3f}")
    row("output swing Q-QB p-p (V)", lambda r: f"{r['swing_v']:.3f}")
    row("clock-to-Q delay (ps, rising clock crossing to output crossing)", _delay_text)
    row("highest toggle rate (GHz, input amplitude, limit)", toggle_text)
    row("toggle rate per power (GHz/mW)", lambda r: _num(r["ghz_per_mw"]))
    if name != BASELINE:
        row(f"highest toggle rate against the kit flop ÷2 ({BASELINE}), same bench",
            lambda r: "-" if r.get("toggle_ratio_to_baseline") is None else f"{_num(r['toggle_ratio_to_baseline'])}x")
    row("self-oscillation, clock held at its common mode (GHz)", self_osc_text)
    row(f"band divided at {_sense_mv():g} mV (GHz)", band_text)
    row("area (um2, prBoundary)", lambda r: f"{r['area_um2']:.1f}")
    ts = lambda r, q, fmt: " / ".join("-" if v is None else format(v, fmt) for v in r["timestep_check"][q])
    row("time-step check, step / half step: swing Q (V); current (mA); delay (ps)",
        lambda r: f"{ts(r, 'swing_se_v', '.3f')}; {ts(r, 'i_ma', '.3f')}; {ts(r, 'delay_ps', '.1f')}")
    rows += ["", _common_mode_note(name, res)]
    if any(r["toggle_limit"] == "swing" for r in res.values()):
        rows += ["", f"'swing': beyond this rate the output Q-QB swing falls below {divbench.SWING_FLOOR:g} x VDD "
                     f"while it still divides, up to the rate after 'divides to' (judged at "
                     f"{divbench.DIVISION_FLOOR:g} x VDD)."]
    r = RIVALS[name]
    if r.stated_swing_v:
        rows += ["", f"Stated point, checked in CI at {' and '.join(DEFAULT_CORNERS)} on the extracted netlist "
                     f"(`tests/test_models.py`): at {r.check_ghz:g} GHz and {r.check_amp * 1e3:.0f} mV input it divides, "
                     "follows its Verilog model (clock edge and output sequence) and gives at least "
                     f"{r.stated_swing_v:g} V Q-QB p-p."]
    rows += ["", f"Extractor: {EXTRACTOR}. Plots: {plot_links(name, corners)}."]
    return rows


def verilog_delay(divider: str, path: Path = measurements.PATH) -> tuple[float | None, str]:
    """The clock-to-Q delay of a divider at typ for its Verilog model, and the model's note saying so."""
    data = measurements.load(path)
    k = measurements.key(divider, TYPICAL, "delay_ps")
    if k not in data:
        return None, "Delays are placeholders until the divider is characterised."
    if data[k] is None:
        return None, f"Delays are placeholders: the extracted {divider} gave no clock-to-Q at {TYPICAL}."
    return data[k], f"Delays are the extracted {divider}'s clock-to-Q at {TYPICAL} ({data[k]:.1f} ps)."


def write_cell_views() -> list[Path]:
    """Datasheets and Verilog models of the cells whose modules write them from measurements."""
    from . import catalog
    written = []
    for name in catalog.names():
        module = catalog.module_of(name)
        for attr, filename in (("datasheet_text", "datasheet.md"), ("verilog_text", f"{name}.v")):
            fn = getattr(module, attr, None) if module else None
            if fn:
                path = catalog.cell_dir(name) / filename
                path.write_text(fn(name))
                written.append(path)
    return written
