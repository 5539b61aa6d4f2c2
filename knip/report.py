"""The comparison of the rivals: one table, plots, the short committed summary, and the datasheets'
measured sections, all written from build/char/<rival>/<corner>.json (no figure typed by hand)."""
from __future__ import annotations

import json
from pathlib import Path

from .charz import EXTRACTOR, RIVALS
from .kit import BUILD, ROOT

REPORT = BUILD / "report"
COMMITTED = ROOT / "reports" / "comparison.md"
DEFAULT_CORNERS = ("tt", "ss")

# Context only: other processes, other circuits; never compared as if on SG13G2.
CONTEXT = [
    ("Reference [000]: 24 GHz programmable divider, CML ÷2 first stage", "65 nm CMOS",
     "16-32 GHz input at 200 mV (post-layout simulation); whole divider 7.3 mA from 1.2 V (8.76 mW)"),
    ("Reference [001]: dynamic-logic (TSPC) divider for 5 GHz WLAN", "0.18 um CMOS",
     "5.15-5.825 GHz; 3.6 mW at 1.8 V; 0.285 mm2"),
]


def load(corners=DEFAULT_CORNERS) -> dict[tuple[str, str], dict]:
    found = {}
    for name in RIVALS:
        for corner in corners:
            path = BUILD / "char" / name / f"{corner}.json"
            if path.is_file():
                found[(name, corner)] = json.loads(path.read_text())
    return found


def _fmt(v, digits=2) -> str:
    return "-" if v is None else f"{v:.{digits}f}"


def fom(r: dict) -> float | None:
    """Highest toggle rate per mW of supply power (GHz/mW)."""
    return r["toggle_ghz"] / r["p_mw"] if r["p_mw"] > 0 and r["toggle_ghz"] > 0 else None


def band_text(r: dict) -> str:
    """The 200 mV band, its lower edge marked when it is the grid's lowest point (divides lower still)."""
    band = r["band200_ghz"]
    if not band:
        return "none"
    floor = "<=" if band[0] <= r["curve"][0][0] else ""
    return f"{floor}{band[0]:.1f}-{band[1]:.1f}"


def table(results: dict, corners=DEFAULT_CORNERS) -> str:
    head = ("| rival | corner | supply V | current mA | power mW | swing Q p-p V | swing Q-QB p-p V | self-osc. GHz "
            "| toggle GHz (at amplitude) | 200 mV band GHz | area um2 | GHz/mW |")
    lines = [head, "|" + "---|" * 12]
    for name in RIVALS:
        for corner in corners:
            r = results.get((name, corner))
            if r is None:
                continue
            band = band_text(r)
            lines.append(f"| {name} | {corner} | {r['vdd_v']:.2f} | {r['i_ma']:.2f} | {r['p_mw']:.2f} | {r['swing_se_v']:.3f} "
                         f"| {r['swing_diff_v']:.3f} | {_fmt(r['f_so_ghz'] or None)} | {r['toggle_ghz']:.2f} ({r['toggle_amp_v'] * 1e3:.0f} mV) "
                         f"| {band} | {_fmt(r['area_um2'], 1)} | {_fmt(fom(r))} |")
    return "\n".join(lines)


def recommendation(results: dict) -> str:
    """Which first stage for a 24 GHz PLL and for a 77 GHz PLL after a ÷2 (38.5 GHz), from the numbers:
    the lowest-power rival whose 200 mV band holds the frequency at both corners, else the closest."""
    def covers(name: str, f: float) -> bool:
        return all(results.get((name, c)) and results[(name, c)]["band200_ghz"]
                   and results[(name, c)]["band200_ghz"][0] <= f <= results[(name, c)]["band200_ghz"][1]
                   for c in DEFAULT_CORNERS)

    def verdict(f: float) -> str:
        ok = [n for n in RIVALS if covers(n, f)]
        if ok:
            best = min(ok, key=lambda n: results[(n, "tt")]["p_mw"])
            return (f"at {f:g} GHz take **{best}**: its 200 mV band holds {f:g} GHz at tt and ss "
                    f"({results[(best, 'tt')]['p_mw']:.2f} mW at tt)")
        reach = {n: min(results[(n, c)]["band200_ghz"][1] if results.get((n, c)) and results[(n, c)]["band200_ghz"] else 0
                        for c in DEFAULT_CORNERS) for n in RIVALS}
        best = max(reach, key=reach.get)
        return (f"at {f:g} GHz none of the rivals divides a 200 mV input at both corners; the closest is "
                f"**{best}**, whose 200 mV band ends at {reach[best]:.1f} GHz at its worse corner, so this stage "
                f"needs a larger drive than 200 mV or a faster rival")
    return ("**Which first stage.** A 24 GHz radar PLL: " + verdict(24.0) + ". A 77 GHz radar PLL divided by 2 "
            "first (38.5 GHz into this stage): " + verdict(38.5) + ". Figures are from the extracted netlists "
            f"({EXTRACTOR}); the reference papers' numbers are context only (other processes).")


def plots(results: dict, corners=DEFAULT_CORNERS) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    REPORT.mkdir(parents=True, exist_ok=True)
    made = []
    for corner in corners:
        fig, ax = plt.subplots(figsize=(7, 4.5))
        for name in RIVALS:
            r = results.get((name, corner))
            if not r:
                continue
            pts = [(f, a * 1e3) for f, a in r["curve"] if a is not None]
            if pts:
                ax.plot(*zip(*pts), marker="o", label=name)
        ax.axhline(200, color="k", ls="--", lw=1, label="200 mV")
        ax.set_yscale("log")
        ax.set_xscale("log")          # CMOS rivals live at 0.5-5 GHz, ECL up to 100: one decade each
        ax.set_xlabel("input frequency (GHz)")
        ax.set_ylabel("minimum input amplitude (mV)")
        ax.set_title(f"Input sensitivity, {corner}, extracted ({EXTRACTOR.split(' (')[0]})")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        path = REPORT / f"sensitivity_{corner}.png"
        fig.tight_layout()
        fig.savefig(path, dpi=110)
        plt.close(fig)
        made.append(path)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
    for (name, corner), r in results.items():
        if r["area_um2"]:
            m = "o" if corner == "tt" else "s"
            a1.scatter(r["area_um2"], r["toggle_ghz"], marker=m, label=f"{name} {corner}")
            a2.scatter(r["area_um2"], r["p_mw"], marker=m, label=f"{name} {corner}")
    a1.set_xlabel("area (um2)"), a1.set_ylabel("highest toggle rate (GHz)")
    a2.set_xlabel("area (um2)"), a2.set_ylabel("power (mW)")
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
    a2.legend(fontsize=7)
    fig.tight_layout()
    path = REPORT / "toggle_power_area.png"
    fig.savefig(path, dpi=110)
    plt.close(fig)
    made.append(path)
    for name in RIVALS:
        wave = BUILD / "char" / name / "tt" / "toggle_wave.npz"
        if not wave.is_file():
            continue
        d = np.load(wave)
        fig, ax = plt.subplots(figsize=(7, 3))
        t = d["t"] * 1e12
        keep = t >= t[-1] - 8e3 / float(d["f"] / 1e9)
        ax.plot(t[keep], d["q"][keep])
        ax.set_xlabel("time (ps)")
        ax.set_ylabel("Q - QB or Q - VDD/2 (V)")
        ax.set_title(f"{name}, tt, at its highest toggle rate {float(d['f']) / 1e9:.2f} GHz")
        ax.grid(True, alpha=0.3)
        fig.tight_layout()
        path = REPORT / f"transient_{name}.png"
        fig.savefig(path, dpi=110)
        plt.close(fig)
        made.append(path)
    return made


def summary(results: dict, corners=DEFAULT_CORNERS) -> str:
    ctx = "\n".join(f"| {a} | {b} | {c} |" for a, b, c in CONTEXT)
    return "\n".join([
        "# KNIP first-stage divider comparison", "",
        f"Every figure is from the extracted netlist ({EXTRACTOR}), simulated in ngspice with the kit's models. "
        "Corners: tt = mos_tt/hbt_typ/res_typ 27 C nominal supply; ss = mos_ss/hbt_wcs/res_wcs 125 C supply -10 %. "
        "Input amplitude is the differential peak (CK-CKB) for CML/ECL and the single-ended peak around VDD/2 for CMOS; "
        "each output carries 5 fF. Power is the divider's own supply (the VB reference has its own).", "",
        table(results, corners), "", recommendation(results), "",
        "Context only, from the reference papers (other processes, not comparable figures):", "",
        "| work | node | figures |", "|---|---|---|", ctx, ""])


def write(corners=DEFAULT_CORNERS) -> Path:
    corners = tuple(corners)
    results = load(corners)
    if not results:
        raise FileNotFoundError("no characterisation results under build/char; run `make characterise` first")
    REPORT.mkdir(parents=True, exist_ok=True)
    images = plots(results, corners)
    text = summary(results, corners)
    full = text + "\n## Plots\n\n" + "\n".join(f"![{p.stem}]({p.name})" for p in images) + "\n"
    (REPORT / "report.md").write_text(full)
    return REPORT / "report.md"


def measured_rows(name: str, corners=DEFAULT_CORNERS) -> list[str]:
    """The measured table of a differential rival's datasheet, from its characterisation files."""
    rows = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    res = {c: json.loads((BUILD / "char" / name / f"{c}.json").read_text()) for c in corners
           if (BUILD / "char" / name / f"{c}.json").is_file()}
    if not res:
        return ["(not characterised yet: run `make characterise`)"]

    def row(label, fn):
        rows.append(f"| {label} | " + " | ".join(fn(res[c]) if c in res else "-" for c in corners) + " |")

    row("corner (MOS / HBT / RES, T, supply)", lambda r: f"{r['corner_libs'][0]} / {r['corner_libs'][1]} / {r['corner_libs'][2]}, "
                                                        f"{r['temp_c']:g} C, {r['vdd_v']:.2f} V")
    row("supply current (mA)", lambda r: f"{r['i_ma']:.3f}")
    row("power (mW)", lambda r: f"{r['p_mw']:.3f}")
    row("output swing Q, single-ended p-p (V)", lambda r: f"{r['swing_se_v']:.3f} at {r['swing_at_ghz']:.2f} GHz")
    row("output swing Q-QB p-p (V)", lambda r: f"{r['swing_diff_v']:.3f}")
    row("clock-to-Q delay (ps, rising clock crossing to output crossing)", lambda r: _fmt(r["ck_to_q_ps"], 1))
    row("highest toggle rate (GHz, input amplitude)", lambda r: f"{r['toggle_ghz']:.2f} ({r['toggle_amp_v'] * 1e3:.0f} mV)")
    row("self-oscillation (GHz, output)", lambda r: _fmt(r["f_so_ghz"] or None))
    row("band divided at 200 mV (GHz)", band_text)
    row("area (um2, prBoundary)", lambda r: _fmt(r["area_um2"], 1))
    row("time-step check: swing at step, step/2 (V)", lambda r: f"{r['timestep_check']['swing_se_v'][0]:.3f}, {r['timestep_check']['swing_se_v'][1]:.3f}")
    r = RIVALS[name]
    if r.stated_swing_v:
        rows += ["", f"Stated point, checked in CI at tt and ss on the extracted netlist (`tests/test_models.py`): at "
                     f"{r.check_ghz:g} GHz and {r.check_amp * 1e3:.0f} mV input it divides, follows its Verilog model "
                     f"(clock edge and output sequence) and gives at least {r.stated_swing_v:g} V Q-QB p-p."]
    rows.append("")
    rows.append(f"Extractor: {EXTRACTOR}. Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), "
                f"[sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_{name}.png).")
    return rows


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
