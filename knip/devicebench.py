"""DC figures of every device in the primitives gallery, from any netlist of it.

nmos/pmos: drain current at |Vgs| = |Vds| = 1.2 V; rppd: resistance at 0.1 V; npn13G2: Ic at Vbe = 0.85 V,
Vce = 1.2 V. The same bench runs on the schematic and on each extracted netlist so they can be compared."""
from __future__ import annotations

from pathlib import Path

from . import sim
from .netlist import subckt_ports

VDD = 1.2
V_RES = 0.1
VBE = 0.85


def _bias(net: str) -> float:
    """Bias of a gallery net from its name (<kind><i>_<terminal>)."""
    kind, terminal = net[0], net.rsplit("_", 1)[1]
    table = {
        "n": {"d": VDD, "g": VDD, "s": 0.0},
        "p": {"d": 0.0, "g": 0.0, "s": VDD, "w": VDD},
        "r": {"p": V_RES, "m": 0.0},
        "q": {"c": VDD, "b": VBE, "e": 0.0},
    }
    return table[kind][terminal]


def measure(netlist_text: str, corner: sim.Corner, workdir: Path, name: str, top: str = "primitives") -> dict[str, float]:
    """Current (A) of each measured terminal, keyed by device: n3 -> Id, r2 -> R (ohm), q1 -> Ic."""
    ports = subckt_ports(netlist_text, top)
    sources, prints = [], []
    for net in ports:
        if net.lower() == "sub":
            sources.append("Vsub sub 0 0")
            continue
        sources.append(f"V_{net} {net} 0 {_bias(net)}")
    probes = {}
    for net in ports:
        if "_" not in net:
            continue
        kind, terminal = net[0], net.rsplit("_", 1)[1]
        if (kind, terminal) in (("n", "d"), ("p", "d"), ("r", "p"), ("q", "c")):
            probes[net.rsplit("_", 1)[0]] = f"V_{net}"
    body = "\n".join(sources) + f"\nXDUT {' '.join(ports)} {top}\n"
    control = "op\n" + "\n".join(f"print i({v})" for v in probes.values())
    log = sim.run(sim.deck(f"gallery DC {name}", corner, body, includes=[netlist_text], control=control), workdir, name)
    values = sim.measurements(log, [f"i({v.lower()})" for v in probes.values()])
    result = {}
    for dev, v in probes.items():
        current = abs(values[f"i({v.lower()})"])
        result[dev] = V_RES / current if dev.startswith("r") else current
    return result
