"""Design-rule values and layer numbers, read from the kit's own files (never retyped).

rule("M1.b")      -> 0.18   (sg13g2_tech_mod.json `drc_rules`, key M1_b)
rule("npnG2.d")   -> 1.21   (only in sg13g2_maximal.drc; read from the rule's text there)
layer("Metal1")   -> (8, 0) ; layer("Metal1.pin") -> (8, 2) ; layer("Metal1.text") -> (8, 25)
"""
from __future__ import annotations

import difflib
import functools
import json
import re
import xml.etree.ElementTree as ET

from . import kit

TECH_JSON = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
MAXIMAL_DECK = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_maximal.drc")
LAYER_PROPERTIES = ("libs.tech", "klayout", "tech", "sg13g2.lyp")


class RuleError(KeyError):
    """A rule or layer name the kit does not define."""

    def __str__(self) -> str:  # KeyError quotes its message; keep it readable
        return self.args[0]


def _unknown(kind: str, name: str, known) -> RuleError:
    near = difflib.get_close_matches(name, list(known), n=3)
    hint = f"; did you mean {', '.join(near)}?" if near else ""
    return RuleError(f"unknown {kind} {name!r} in the SG13G2 kit files{hint}")


@functools.cache
def json_rules() -> dict[str, float]:
    with open(kit.kit_file(*TECH_JSON)) as f:
        return json.load(f)["drc_rules"]


@functools.cache
def deck_rules() -> dict[str, float]:
    """Rules that exist only in the maximal deck, keyed by their deck name, e.g. 'npnG2.d.N_Activ'.

    The deck hard-codes each value in the rule's description ("... = 1.21"); a family such as
    npnG2.d.* is also reachable by its stem when all members agree."""
    text = kit.kit_file(*MAXIMAL_DECK).read_text()
    found: dict[str, float] = {}
    for name, value in re.findall(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)\s*(?:µm²|µm|um)?"\)', text):
        found[name] = float(value)
    stems: dict[str, set[float]] = {}
    for name, value in found.items():
        parts = name.split(".")
        for i in range(2, len(parts)):
            stems.setdefault(".".join(parts[:i]), set()).add(value)
    for stem, values in stems.items():
        if stem not in found and len(values) == 1:
            found[stem] = values.pop()
    return found


def rule(name: str) -> float:
    """A rule value in um (or um^2 for area rules), by the kit's rule name: 'M1.b', 'Gat.a', 'npnG2.d'."""
    table = json_rules()
    key = name.replace(".", "_")
    if key in table:
        try:
            return float(table[key])
        except (TypeError, ValueError):
            raise RuleError(f"rule {name!r} has no numeric value in the kit ({table[key]!r})") from None
    deck = deck_rules()
    if name in deck:
        return deck[name]
    # The JSON keeps one family for the thin metals and vias above Metal1/Via1: Mn_* and Vn_*.
    family = re.sub(r"^M[2-5]\.", "Mn_", name) if re.match(r"^M[2-5]\.", name) else re.sub(r"^Via[2-4]\.|^V[2-4]\.", "Vn_", name)
    if family != name and family.replace(".", "_") in table:
        return float(table[family.replace(".", "_")])
    raise _unknown("rule", name, [k.replace("_", ".", 1) for k in table] + list(deck))




def grid_um() -> float:
    return rule("grid")


@functools.cache
def layer_table() -> dict[str, tuple[int, int]]:
    """'Activ.drawing' -> (1, 0) from the kit's layer properties."""
    table = {}
    for props in ET.parse(kit.kit_file(*LAYER_PROPERTIES)).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", source)
        if m:
            table[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return table


def layer(name: str) -> tuple[int, int]:
    """GDS (layer, datatype) by kit name; a bare name means its drawing purpose."""
    table = layer_table()
    key = name if "." in name else f"{name}.drawing"
    if key in table:
        return table[key]
    raise _unknown("layer", name, table)


@functools.cache
def pcell_table() -> dict:
    with open(kit.kit_file(*TECH_JSON)) as f:
        return json.load(f)["pcells"]


def pcell(name: str) -> float:
    """A device limit from the kit's PCell table ('npn13G2_maxNX' -> 10, 'nmos_minW' -> 0.15 um)."""
    table = pcell_table()
    if name not in table:
        raise _unknown("device parameter", name, table)
    raw = str(table[name]).strip()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}.get(raw[-1:], None)
    return float(raw[:-1]) * scale if scale is not None else float(raw)
