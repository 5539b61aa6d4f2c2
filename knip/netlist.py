"""SPICE netlist text: reading subcircuit ports and turning LVS-style device lines into ngspice calls.

The hand-written schematics use the device-card form the kit's LVS reads (`M1 d g s b sg13_lv_nmos ...`,
`R1 a b sub rppd ...`, `Q1 c b e sub npn13G2 ...`); in ngspice the kit's devices are subcircuits, so the
same line is called as `XM1 ...`."""
from __future__ import annotations

import re
from pathlib import Path

KIT_SUBCIRCUITS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13g2", "ptap1", "ntap1"}


def logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comments and blank lines."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text: str, name: str) -> list[str]:
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"no .subckt {name} in the netlist")


def subckt_names(text: str) -> list[str]:
    return [line.split()[1] for line in logical_lines(text) if line.split()[0].lower() == ".subckt"]


def _model_of(words: list[str]) -> str | None:
    """The first word that names a kit device (the model sits after the nodes)."""
    for w in words[1:]:
        if "=" in w:
            break
        if w.lower() in KIT_SUBCIRCUITS:
            return w
    return None


def for_ngspice(text: str) -> str:
    """Device cards that name a kit device become subcircuit calls; other lines pass unchanged."""
    out = []
    for line in logical_lines(text):
        words = line.split()
        first = words[0]
        if first[0].upper() in "MRQ" and _model_of(words):
            words[0] = "X" + re.sub(r"[^A-Za-z0-9_]", "_", first)
            line = " ".join(words)
        elif first[0].upper() == "X" and "$" in first:
            line = " ".join([re.sub(r"[^A-Za-z0-9_]", "_", first)] + words[1:])
        out.append(line)
    return "\n".join(out) + "\n"


def devices(text: str) -> list[dict]:
    """Kit devices in a netlist (any of the forms above): name, model, nodes and parameters."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        model = _model_of(words)
        if words[0][0].upper() not in "MRQX" or not model:
            continue
        i = words.index(model)
        params = {}
        for w in words[i + 1:]:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = v
        found.append({"name": words[0], "model": model.lower(), "nodes": words[1:i], "params": params})
    return found


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def si_value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def read(path: Path) -> str:
    return Path(path).read_text()
