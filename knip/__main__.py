"""Command line: python -m knip <command> [cells...]"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import catalog, drc, extract, kit, layout, lvs, spec
from .kit import BUILD


def cmd_check_env(_args) -> int:
    problems = kit.check_all()
    for p in problems:
        print(f"missing: {p}", file=sys.stderr)
    if not problems:
        print(f"environment ready: PDK={kit.PDK} at {kit.kit_dir()}")
    return 1 if problems else 0


def _selected(args) -> list[catalog.Entry]:
    return [catalog.entry(n) for n in (args.cells or catalog.names())]


def cmd_gds(args) -> int:
    for e in _selected(args):
        layout.write_gds(e.build(), e.gds)
        print(f"wrote {e.gds.relative_to(kit.ROOT)} (top cell {e.name})")
    return 0


def _schematic_file(e: catalog.Entry) -> Path:
    path = BUILD / "lvs" / f"{e.name}_schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(e.netlist())
    return path


def _verify_one(e: catalog.Entry) -> tuple[str, bool, str]:
    layout.write_gds(e.build(), e.gds)      # always from the current source
    d = drc.run_drc(e.gds, e.name, BUILD / "drc" / e.name)
    l = lvs.run_lvs(e.gds, e.name, _schematic_file(e), BUILD / "lvs" / e.name)
    return e.name, d.clean and l.match, f"{d.summary()}\n{l.summary()}"


def cmd_verify(args) -> int:
    entries = _selected(args)
    ok = True
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for i, (name, good, text) in enumerate(pool.map(_verify_one, entries), 1):
            print(f"[{i}/{len(entries)}] {text}", flush=True)
            ok &= good
    return 0 if ok else 1


def cmd_views(args) -> int:
    """Write the generated views that live beside each cell (LEF now; Liberty has its own target)."""
    for e in _selected(args):
        if e.lef is None:
            continue
        path = catalog.cell_dir(e.name) / f"{e.name}.lef"
        path.write_text(e.lef(e.name))
        print(f"wrote {path.relative_to(kit.ROOT)}")
    return 0


def cmd_characterise(args) -> int:
    from . import charz, leakdrift, liberty, measurements, rowbench, sim
    names = args.rivals or list(charz.RIVALS)
    for n in names:
        charz.rival(n)
    corners = args.corners or spec.corner_set("default")
    for c in corners:
        sim.corner(c)
    t0 = time.perf_counter()
    jobs = [(n, c) for n in names for c in corners]
    # the row-cell divider against the kit flop on the square clock, beside them (the TSPC datasheets' figures)
    row_corners = [c for c in corners if c in rowbench.RATES_HZ] if "tspc_div2" in names else []
    with ThreadPoolExecutor(max_workers=args.parallel or len(jobs) + 2 * len(row_corners)) as pool:
        row = [pool.submit(rowbench.measure, c) for c in row_corners]
        drift = [pool.submit(leakdrift.measure, c) for c in row_corners]
        for r in pool.map(lambda nc: charz.characterise(*nc), jobs):
            print(f"{r['rival']} {r['corner']}: toggle {r['toggle_ghz']} GHz ({r['toggle_limit']}), 200 mV band "
                  f"{r['band200_min_ghz']}-{r['band200_max_ghz']} GHz, self-oscillation {r['self_osc_ghz']} GHz, "
                  f"{r['i_ma']} mA", flush=True)
        for f in row:
            r = f.result()
            print(f"row bench {r['corner']}: f_max tspc_div2 {r['tspc_div2']['fmax_ghz']} GHz, "
                  f"dfrbp_1 div2 {r['dfrbp_div2']['fmax_ghz']} GHz", flush=True)
        for f in drift:
            r = f.result()
            print(f"leakage drift {r['corner']}: " + ", ".join(
                f"{cell} holds {r[cell]['hold_us']} us ({r[cell]['state']})" for cell in liberty.CELLS), flush=True)
    path = measurements.write(measurements.gather(corners))
    print(f"characterisation of {len(jobs)} rival-corners took {time.perf_counter() - t0:.0f} s; "
          f"wrote {path.relative_to(kit.ROOT)}")
    return 0


def cmd_report(args) -> int:
    from . import measurements, report
    corners = args.corners or list(report.DEFAULT_CORNERS)
    for c in corners:
        spec.corner_table(c)
    path = report.write(corners)
    for p in report.write_cell_views():
        print(f"wrote {p.relative_to(kit.ROOT)}")
    # the committed summary holds the spec's default corners, whatever else this report shows
    report.COMMITTED.write_text(report.summary(report.load()))
    print(f"wrote {path.relative_to(kit.ROOT)} and {report.COMMITTED.relative_to(kit.ROOT)} "
          f"from {measurements.PATH.relative_to(kit.ROOT)}")
    return 0


def cmd_bench_verify(args) -> int:
    e = catalog.entry("primitives")
    layout.write_gds(e.build(), e.gds)
    t0 = time.perf_counter()
    d = drc.run_drc(e.gds, e.name, BUILD / "bench" / "drc")
    t1 = time.perf_counter()
    l = lvs.run_lvs(e.gds, e.name, e.schematic, BUILD / "bench" / "lvs")
    t2 = time.perf_counter()
    extract.magic(e.gds, e.name, BUILD / "bench" / "magic")
    t3 = time.perf_counter()
    ref = extract.kit_lvs_netlist(l.extracted, e.name, BUILD / "bench" / "klayout")
    extract.kpex(e.gds, e.name, e.schematic, ref, BUILD / "bench" / "kpex")
    t4 = time.perf_counter()
    print(f"gallery `primitives`: DRC {t1 - t0:.1f} s ({'clean' if d.clean else 'violations'}), "
          f"LVS {t2 - t1:.1f} s ({'match' if l.match else 'mismatch'}), "
          f"Magic C+RC {t3 - t2:.1f} s, kpex 2.5D CC {t4 - t3:.1f} s")
    return 0 if d.clean and l.match else 1


def main(argv=None) -> int:
    kit.force_pdk_env()
    parser = argparse.ArgumentParser(prog="python -m knip")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("check-env", help="report every missing tool or kit file").set_defaults(func=cmd_check_env)
    for name, func, text in (("gds", cmd_gds, "write build/gds/<cell>.gds"),
                             ("verify", cmd_verify, "kit DRC and LVS of each cell")):
        p = sub.add_parser(name, help=text)
        p.add_argument("cells", nargs="*")
        p.add_argument("-j", "--jobs", type=int, default=4)
        p.set_defaults(func=func)
    p = sub.add_parser("views", help="write cells/<cell>/<cell>.lef from the layouts")
    p.add_argument("cells", nargs="*")
    p.set_defaults(func=cmd_views)
    p = sub.add_parser("characterise", help="divider benches on the extracted rivals")
    p.add_argument("rivals", nargs="*")
    p.add_argument("--corners", nargs="+", help="spec corners (default: the spec's default set)")
    p.add_argument("--parallel", type=int, default=0,
                   help="rival-corners at once (default: all; the machine's job slots bound the simulations)")
    p.set_defaults(func=cmd_characterise)
    p = sub.add_parser("report", help="comparison report, datasheets and Verilog from the measurements")
    p.add_argument("--corners", nargs="+", help="spec corners (default: the spec's default set)")
    p.set_defaults(func=cmd_report)
    sub.add_parser("bench-verify", help="wall time of DRC, LVS and extraction of the gallery").set_defaults(func=cmd_bench_verify)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (KeyError, kit.KitError, ValueError) as err:
        print(f"knip: {err.args[0] if isinstance(err, KeyError) else err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
