"""reports/measurements.json: every committed figure of the project, one flat object keyed
`<cell>.<corner>.<quantity>` as the spec names them (cell or block name, spec corner name). `make
characterise` writes it from the benches' results under build/char; the comparison, the datasheets, the
plots and the unmet list read it, and CI checks each figure in it by a simulation of its own
(knip.figcheck).

Quantities of the shared first-stage bench (knip.charz), per rival and corner: toggle_ghz (at
toggle_amp_v), toggle_limit (division or swing) and toggle_division_ghz, band200_min_ghz /
band200_max_ghz (band200_min_on_grid_floor), self_osc_ghz (sense: self_osc_sense; none seen above
self_osc_bound_ghz when null), i_ma, p_mw, swing_v (Q-QB p-p), swing_se_v, delay_ps and energy_fj at
point_ghz, area_um2, ghz_per_mw, toggle_ratio_to_baseline, curve, and the conditions (vdd_v, ck_dc_v,
corner_libs, temp_c, extractor). Of the square-clock row bench (knip.rowbench), per divider: row_toggle_ghz,
row_fmin_khz (row_fmin_on_floor), row_energy_fj at row_energy_at_ghz, and for tspc_div2
row_toggle_ratio_to_baseline. Of the row cells' leakage drift (knip.leakdrift), per row cell: leak_hold_us,
leak_hold_state, leak_watch_us."""
from __future__ import annotations

import json
from pathlib import Path

from .kit import BUILD, ROOT

PATH = ROOT / "reports" / "measurements.json"
# bench bookkeeping that is no figure
_NOT_FIGURES = {"rival", "corner"}


def load(path: Path = PATH) -> dict:
    return json.loads(Path(path).read_text()) if Path(path).is_file() else {}


def key(cell: str, corner: str, quantity: str) -> str:
    return f"{cell}.{corner}.{quantity}"


def split(k: str) -> tuple[str, str, str]:
    cell, corner, quantity = k.split(".", 2)
    return cell, corner, quantity


def by_cell_corner(data: dict) -> dict[tuple[str, str], dict]:
    """{(cell, corner): {quantity: value}} of a flat measurements object."""
    out: dict[tuple[str, str], dict] = {}
    for k, v in data.items():
        cell, corner, quantity = split(k)
        out.setdefault((cell, corner), {})[quantity] = v
    return out


def _baseline() -> str:
    from . import spec
    return spec.baseline()["name"]


def gather(corners: list[str]) -> dict:
    """The flat figures of every rival's and the row bench's results under build/char at these corners."""
    from . import charz
    flat = {}
    for corner in corners:
        rivals = {}
        for name in charz.RIVALS:
            path = BUILD / "char" / name / f"{corner}.json"
            if path.is_file():
                rivals[name] = json.loads(path.read_text())
        base = rivals.get(_baseline())
        for name, r in rivals.items():
            for q, v in r.items():
                if q not in _NOT_FIGURES:
                    flat[key(name, corner, q)] = v
            if base and name != _baseline():
                flat[key(name, corner, "toggle_ratio_to_baseline")] = (
                    round(r["toggle_ghz"] / base["toggle_ghz"], 3) if base["toggle_ghz"] else None)
        row = BUILD / "char" / "rowbench" / f"{corner}.json"
        if row.is_file():
            r = json.loads(row.read_text())
            for name in ("tspc_div2", _baseline()):
                m = r[name]
                flat.update({key(name, corner, "row_toggle_ghz"): m["fmax_ghz"],
                             key(name, corner, "row_fmin_khz"): m["fmin_khz"],
                             key(name, corner, "row_fmin_on_floor"): m["fmin_on_floor"],
                             key(name, corner, "row_energy_fj"): m["energy_fj"],
                             key(name, corner, "row_energy_at_ghz"): r["energy_at_ghz"]})
            flat[key("tspc_div2", corner, "row_toggle_ratio_to_baseline")] = round(
                r["tspc_div2"]["fmax_ghz"] / r[_baseline()]["fmax_ghz"], 3)
        drift = BUILD / "char" / "leakdrift" / f"{corner}.json"
        if drift.is_file():
            r = json.loads(drift.read_text())
            for name in (k for k, v in r.items() if isinstance(v, dict)):
                flat.update({key(name, corner, "leak_hold_us"): r[name]["hold_us"],
                             key(name, corner, "leak_hold_state"): r[name]["state"],
                             key(name, corner, "leak_watch_us"): r[name]["watch_us"]})
    return flat


def write(flat: dict, path: Path = PATH) -> Path:
    """Merge these figures into the committed file (figures of other corners stay), keys sorted."""
    data = load(path)
    data.update(flat)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(dict(sorted(data.items())), indent=1) + "\n")
    return Path(path)
