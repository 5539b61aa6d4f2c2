"""Parasitic extraction, two routes, each written under build/:

* Magic with the kit's magicrc: devices only (`lvs`), devices + C (`c`), devices + R + C (`rc`).
  Magic mis-extracts npn13G2 in three ways: it swaps le and we, drops Nx (one device per ring,
  whatever the emitter count) and leaves the emitter terminal on an isolated node, because the
  kit's Magic tech has no contact from the emitter window to Metal1. `fix_magic_npn` repairs each
  npn13g2 line from the layout itself: the emitter node is renamed to the net of the Metal2 above
  it (both names asked of Magic with getnode), le/we are set to the drawn window and Nx to the
  number of windows in the TRANS region. A line it cannot repair raises ExtractError.
* Magic's R+C netlist miscounts capacitance (upstream issue RTimothyEdwards/magic#550): extresist adds
  every coupling capacitor of a net it splits into a resistor network to that net's capacitance to
  substrate, and ext2spice still writes the coupling capacitor where the net keeps its name (the labelled
  nets: pins, master outputs), so those carry their coupling twice (+60 % on a divider's Q), while a net
  it renames loses its coupling altogether. `fix_magic_rc_caps` rebuilds the R+C netlist's capacitors
  from the C netlist, which is right: each net's capacitance to substrate spread over its resistor
  subnodes in the proportions extresist gave them, each coupling capacitor between the two nets' named
  nodes, as ext2spice itself places those it keeps. Per net, the repaired R+C netlist then carries
  exactly the C netlist's capacitance; the resistors are Magic's.
* KLayout: the kit LVS's extracted netlist (devices, no parasitics) and klayout-pex 2.5D coupling
  capacitances (`kpex`), from its own Python 3.12 venv. kpex runs its own LVS without merging
  fingers and exits 0 whatever it finds, so its netlist is accepted only when its devices, with
  parallel fingers merged, equal those of the kit LVS extraction."""
from __future__ import annotations

import collections
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import kit
from .netlist import devices, logical_lines, si_value
from .rules import layer, pcell, rule


class ExtractError(RuntimeError):
    pass


MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {top}
select top cell
flatten {flat}
load {flat}
select top cell
extract all
set probes [open {probes} w]
{probe_cmds}
close $probes
ext2spice lvs
ext2spice -o {out_lvs}
ext2spice cthresh 0
ext2spice -o {out_c}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out_rc}
quit -noprompt
"""


@dataclass(frozen=True)
class Npn:
    emitters: list[tuple[float, float]]   # window centres, um
    pin: tuple[float, float]              # a point on the emitter Metal2, off its vias
    we_um: float
    le_um: float


def npns_in(gds: Path, top: str) -> list[Npn]:
    """npn13G2 devices of a layout: EmWind windows grouped by the TRANS region that holds them."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise ExtractError(f"{gds} has no cell {top}")
    flat = cells[top].copy(top + "_npnscan").flatten()
    by_layer = collections.defaultdict(list)
    for p in flat.polygons:
        by_layer[(p.layer, p.datatype)].append(p)
    found = []
    for trans in by_layer[layer("TRANS")]:
        (tx0, ty0), (tx1, ty1) = trans.bounding_box()
        inside = lambda p: (lambda b: tx0 <= b[0][0] and b[1][0] <= tx1 and ty0 <= b[0][1] and b[1][1] <= ty1)(p.bounding_box())
        windows = sorted((p.bounding_box() for p in by_layer[layer("EmWind")] if inside(p)), key=lambda b: b[0][0])
        pins = [p.bounding_box() for p in by_layer[layer("Metal2")] if inside(p)]
        if not windows or not pins:
            continue
        (px0, py0), (px1, py1) = pins[0]
        found.append(Npn([((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2) for b in windows],
                         (px0 + 2 * rule("M2.a"), (py0 + py1) / 2),   # clear of the Via1 array
                         round(windows[0][1][0] - windows[0][0][0], 4), round(windows[0][1][1] - windows[0][0][1], 4)))
    return found


def _probe_cmds(npns: list[Npn]) -> str:
    """Ask Magic for the node names of every emitter window and of the Metal2 above it."""
    def probe(x: float, y: float, layer_type: str, tag: str) -> str:
        g = rule("grid")
        x, y = round(round(x / g) * g, 3), round(round(y / g) * g, 3)
        return (f"box {x - 2 * g:.3f}um {y - 2 * g:.3f}um {x + 2 * g:.3f}um {y + 2 * g:.3f}um\nselect clear\n"
                f"select area {layer_type}\nputs $probes \"{tag} [getnode]\"")
    lines = []
    for i, q in enumerate(npns):
        lines += [probe(x, y, "gemitterc", f"window {i} {j}") for j, (x, y) in enumerate(q.emitters)]
        lines.append(probe(*q.pin, "metal2", f"metal {i}"))
    return "\n".join(lines)


def _netlist_node(tokens: set[str], name: str) -> str:
    """The node a netlist uses for the net Magic named `name` when probed: the name itself, or, where
    extresist split a net whose only device terminal is one resistor end (in the R+C netlist an npn
    emitter net often is: Magic does not see the emitter), that net's single subnode <stem>.t<k>."""
    if name in tokens:
        return name
    subnodes = sorted(t for t in tokens if re.fullmatch(rf"{re.escape(name.rstrip('#'))}\.t\d+", t))
    if len(subnodes) != 1:
        raise ExtractError(f"Magic net {name} (an npn13G2 emitter) is not a node of the netlist "
                           f"and has {len(subnodes)} extresist subnodes, not one")
    return subnodes[0]


def fix_magic_npn(netlist: str, npns: list[Npn], probes: str) -> str:
    """Rewrite Magic's npn13g2 lines as described in the module docstring."""
    windows: dict[str, int] = {}
    metal: dict[int, str] = {}
    for line in probes.splitlines():
        words = line.split()
        if words[:1] == ["window"] and len(words) >= 4:
            for node in words[3:]:
                windows[node] = int(words[1])
        elif words[:1] == ["metal"] and len(words) >= 3:
            metal[int(words[1])] = words[2]
    tokens = set(netlist.split())
    metal = {i: _netlist_node(tokens, name) for i, name in metal.items()}
    out, fixed = [], set()
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5].lower() == "npn13g2":
            emitter = words[3]
            if emitter not in windows or windows[emitter] not in metal:
                raise ExtractError(f"Magic npn13g2 {words[0]}: emitter node {emitter} is not one of the probed windows")
            i = windows[emitter]
            q = npns[i]
            words[3] = metal[i]
            params = [w for w in words[6:] if not re.match(r"(le|we|nx|w|l)=", w, re.I)]
            words = words[:6] + params + [f"Nx={len(q.emitters)}", f"we={q.we_um}u", f"le={q.le_um}u"]
            fixed.add(i)
            line = " ".join(words)
        out.append(line)
    missing = set(range(len(npns))) - fixed
    if missing:
        raise ExtractError(f"Magic wrote no npn13g2 line for {len(missing)} of {len(npns)} npn13G2 device(s)")
    # the emitter nodes that were isolated are now unused; their parasitic caps go to the emitter net
    text = "\n".join(out) + "\n"
    for node, i in windows.items():
        if node != metal.get(i) and not node.startswith(("B", "C")) and node.startswith("a_"):
            text = re.sub(rf"(?<![\w#]){re.escape(node)}(?![\w#])", metal[i], text)
    return text


_CAP = re.compile(r"^C\d+ (\S+) (\S+) (.*)$")
_SUBNODE = re.compile(r"\.[nt]\d+$")          # extresist's resistor-network nodes of a net: <net>.n3, <net>.t0


def _caps(text: str) -> list[tuple[str, str, float]]:
    return [(m.group(1), m.group(2), si_value(m.group(3).split()[0]))
            for m in map(_CAP.match, text.splitlines()) if m]


def fix_magic_rc_caps(rc: str, c: str) -> str:
    """The R+C netlist with its capacitors rebuilt from the C netlist (see the module docstring)."""
    rc_caps = _caps(rc)
    partners = collections.Counter(y if _SUBNODE.search(x) else x for x, y, _ in rc_caps
                                   if _SUBNODE.search(x) or _SUBNODE.search(y))
    if not partners:
        return rc                      # no net was split: nothing was moved
    substrate = partners.most_common(1)[0][0]
    nodes = {w for line in logical_lines(rc) if line[0].upper() in "XRCMQD" for w in line.split()[1:] if "=" not in w}
    groups: dict[str, list[str]] = collections.defaultdict(list)
    for n in nodes:
        groups[_SUBNODE.sub("", n)].append(n)
    weight: dict[str, float] = collections.Counter()
    for x, y, v in rc_caps:
        if y == substrate:
            weight[x] += v
        elif x == substrate:
            weight[y] += v

    def group(name: str) -> list[str]:
        for key in (name, name.rstrip("#")):        # a renamed net loses its '#'
            if key in groups:
                return sorted(groups[key])
        raise ExtractError(f"net {name} of Magic's C netlist is not in its R+C netlist")

    def named(name: str) -> str:
        """The node a net's coupling goes to: its own name, or its subnode with the most capacitance."""
        members = group(name)
        return name if name in members else max(members, key=lambda n: (weight[n], n))

    out: list[str] = []
    for a, b, v in _caps(c):
        if v == 0:
            continue
        if substrate in (a, b):
            net = b if a == substrate else a
            if net == substrate:
                continue
            members = [n for n in group(net) if weight[n] > 0] or [named(net)]
            total = sum(weight[n] for n in members) or 1.0
            out += [(n, substrate, v * (weight[n] / total if weight[n] else 1.0)) for n in members]
        else:
            out.append((named(a), named(b), v))
    lines = [line for line in rc.splitlines() if not _CAP.match(line)]
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    cards = [f"C{k} {x} {y} {v:.6g}" for k, (x, y, v) in enumerate(out)]
    return "\n".join(lines[:end] + cards + lines[end:]) + "\n"


def _four_digits(value: str) -> str:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    return f"{float(m.group(1)):.4g}{m.group(2)}" if m else value


def canonical_caps(text: str) -> str:
    """Magic writes the capacitor cards in an order that changes from run to run (the matrix order,
    and with it the last digits of a simulation, would follow), and its R+C extraction moves a value
    in the fifth digit now and then; sort the cards by their nodes, number them in that order and keep
    four significant digits, so that one layout gives one netlist."""
    lines = text.splitlines()
    caps = [i for i, line in enumerate(lines) if _CAP.match(line)]
    cards = sorted((tuple(sorted(_CAP.match(lines[i]).group(1, 2))), _four_digits(_CAP.match(lines[i]).group(3)))
                   for i in caps)
    for k, (i, ((a, b), value)) in enumerate(zip(caps, cards)):
        lines[i] = f"C{k} {a} {b} {value}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def magic(gds: Path, top: str, out_dir: Path) -> dict[str, Path]:
    """Magic extraction of `top`; returns the netlists {'lvs', 'c', 'rc'} (subcircuit named `top`)."""
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    shutil.rmtree(out_dir, ignore_errors=True)
    out_dir.mkdir(parents=True)
    npns = npns_in(gds, top)
    flat = f"{top}_knipflat"
    outs = {k: out_dir / f"{top}_{k}.spice" for k in ("lvs", "c", "rc")}
    script = MAGIC_SCRIPT.format(gds=gds, top=top, flat=flat, probes=out_dir / "npn_probes.txt",
                                 probe_cmds=_probe_cmds(npns), out_lvs=outs["lvs"], out_c=outs["c"], out_rc=outs["rc"])
    (out_dir / "extract.tcl").write_text(script)
    rc = kit.kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    code = kit.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                   cwd=out_dir, log=out_dir / "magic.log")
    texts = {}
    for kind, path in outs.items():
        if code != 0 or not path.is_file():
            raise ExtractError(f"Magic extraction of {top} failed (exit {code}, no {kind} netlist); see {out_dir}/magic.log")
        text = path.read_text().replace(f".subckt {flat}", f".subckt {top}").replace(f".ends {flat}", f".ends {top}")
        path.with_name(path.stem + "_raw.spice").write_text(text)   # as Magic wrote it, for the record
        if npns:
            text = fix_magic_npn(text, npns, (out_dir / "npn_probes.txt").read_text())
        texts[kind] = text
    texts["rc"] = fix_magic_rc_caps(texts["rc"], texts["c"])
    for kind, path in outs.items():
        path.write_text(canonical_caps(texts[kind]))
    return outs


def _merged(netlist_text: str) -> collections.Counter:
    """Devices as (model, sorted nodes, rounded params) with parallel MOS fingers summed."""
    merged: dict[tuple, float] = collections.defaultdict(float)
    for d in devices(netlist_text):
        p = d["params"]
        nodes = [n.lower() for n in d["nodes"]]
        if d["model"].startswith("sg13_lv"):
            key = (d["model"], tuple(sorted(nodes[0:3:2])) + (nodes[1], nodes[3]), round(si_value(p["l"]) * 1e9))
            merged[key] += si_value(p["w"]) * 1e9 * si_value(p.get("m", "1"))
        elif d["model"] == "rppd":
            merged[(d["model"], tuple(nodes), round(si_value(p["w"]) * 1e9), round(si_value(p["l"]) * 1e9))] += 1
        elif d["model"] == "npn13g2":
            merged[(d["model"], tuple(nodes), int(p.get("nx", "1")))] += 1
    return collections.Counter({k: round(v) for k, v in merged.items()})


def kit_lvs_netlist(extracted: Path, top: str, out_dir: Path) -> Path:
    """The kit LVS's extracted netlist (devices only), as a file of our own under out_dir."""
    out_dir.mkdir(parents=True, exist_ok=True)
    text = Path(extracted).read_text()
    if f".subckt {top.lower()}" not in text.lower():
        raise ExtractError(f"{extracted} has no subcircuit {top}")
    target = out_dir / f"{top}_klayout.spice"
    shutil.copy(extracted, target)
    return target


def kpex_python() -> Path:
    exe = kit.ROOT / ".venv-kpex" / "bin" / "kpex"
    if not exe.is_file():
        raise kit.KitError("klayout-pex is not installed: run `make .venv-kpex` (its own Python 3.12 venv)")
    return exe


def kpex(gds: Path, top: str, schematic: Path, reference: Path, out_dir: Path) -> Path:
    """klayout-pex 2.5D coupling-capacitance netlist of `top`, checked against the kit LVS netlist `reference`."""
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    shutil.rmtree(out_dir, ignore_errors=True)
    out_dir.mkdir(parents=True)
    cmd = [str(kpex_python()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", top,
           "--schematic", str(Path(schematic).resolve()), "--2.5D", "--mode", "CC", "--out-dir", str(out_dir),
           "--cache-lvs", "False"]
    code = kit.run(cmd, cwd=out_dir, log=out_dir / "kpex.log", env={"KPEX_KLAYOUT_EXE": kit.tool("klayout")})
    found = sorted(out_dir.glob(f"*/{top}_k25d_pex_netlist.spice"))
    if code != 0 or not found:
        raise ExtractError(f"kpex on {top} failed (exit {code}); see {out_dir}/kpex.log")
    text = found[0].read_text()
    got, want = _merged(text), _merged(Path(reference).read_text())
    if got != want:
        diff = sorted(set(got.items()) ^ set(want.items()))[:10]
        raise ExtractError(f"kpex's devices of {top} differ from the kit LVS extraction: {diff}")
    target = out_dir / f"{top}_kpex.spice"
    target.write_text(text)
    return target
