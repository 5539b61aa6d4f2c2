"""The one bench core: the DUT, its waveform, the extraction cache, the kit flop's wiring.

Every bench takes a Dut (a subcircuit with its pins by role) and gives a Wave (node voltages by role and
the supply's currents): the divider benches of knip.divbench on a sine clock, the Liberty benches of
knip.libbench and the row bench on square edges. The netlists they simulate come from `extracted` (Magic
R+C, the project's extractor of record) or, for the kit's sg13g2_dfrbp_1, from `kit_divider` and
`kit_flop`, which wire it with our pin names."""
from __future__ import annotations

import threading
from dataclasses import dataclass, field
from functools import cached_property

import numpy as np

from . import catalog, extract, kit, layout, sim
from .kit import BUILD
from .netlist import subckt_ports

EXTRACTOR = "Magic R+C (kit magicrc, ext2spice with extresist)"
EXTRACT_DIR = BUILD / "extract"         # one folder per cell: its GDS (ours) and Magic's netlists
KIT_FLOP = "sg13g2_dfrbp_1"
ROW_PINS = ("CLK", "D", "Q", "QB", "VDD", "VSS")     # the row cells' pins, in their order
# Wave.settled_energy_pj:
TAIL = 0.2                 # the last fifth of an energy window ...
TAIL_SHARE = 0.01          # ... holds at most this share of its energy (settled)
TAIL_FLOOR_PJ = 2e-5       # or at most this much (windows of almost no energy)


@dataclass(frozen=True)
class Dut:
    """The subcircuit `subckt` of `netlist`, its pins by role; the rest is the divider benches' setting."""
    name: str                       # the benches' name for it: run tags, messages
    netlist: str                    # text holding `subckt` (and anything it calls)
    subckt: str
    # role -> subckt pin: CK, CKB | CLK ; D ; Q, QB ; VDD, VSS ; VB ; other pins are tied (`ties`)
    pins: dict[str, str]
    vdd: float = 1.2
    ck_dc: float = 0.9              # common mode (diff) or DC level (single)
    differential: bool = True
    bias: tuple[str, str, dict[str, str]] | None = None    # (netlist, subckt, pin map) making VB from VDD
    ties: dict[str, str] = field(default_factory=dict)     # other subckt pin -> "VDD" / "VSS"
    extractor: str = "schematic"
    # a cap on the time step where the period / divbench.STEPS_PER_PERIOD is too coarse
    max_step_s: float | None = None

    @classmethod
    def of_subckt(cls, subckt: str, netlist: str, **settings) -> Dut:
        """The subcircuit under its own name, each port the role of its own name (a row cell's CLK D Q QB VDD
        VSS)."""
        return cls(subckt, netlist, subckt, {p: p for p in subckt_ports(netlist, subckt)}, **settings)

    @cached_property
    def ports(self) -> tuple[str, ...]:
        """The subcircuit's ports in order, each as its role; a tied pin as its tie (VDD or VSS), the net it
        is wired to."""
        role_of = {pin: role for role, pin in self.pins.items()}
        roles = []
        for p in subckt_ports(self.netlist, self.subckt):
            role = role_of.get(p) or self.ties.get(p)
            if role is None:
                raise ValueError(f"{self.name}: pin {p} of {self.subckt} has no role and no tie")
            roles.append(role)
        return tuple(roles)

    @property
    def has_d(self) -> bool:
        return "D" in self.pins


@dataclass
class Wave:
    """One transient: voltages by role, and what the bench recorded of the supply."""
    t: np.ndarray                   # s
    v: dict[str, np.ndarray]        # role -> voltage
    vdd: float                      # the run's supply
    i_vdd: np.ndarray | None = None     # current delivered by the supply (None: not recorded)
    i_vss: np.ndarray | None = None     # current leaving the cell by VSS
    i: dict[str, np.ndarray] = field(default_factory=dict)     # pin -> current delivered by its source
    # the divider benches have ngspice average the supply current over their counted periods, in A
    i_vdd_avg: float | None = None

    @property
    def q(self) -> np.ndarray:
        """The divider's output: Q - QB where QB was recorded, else Q - VDD/2."""
        return self.v["Q"] - self.v["QB"] if "QB" in self.v else self.v["Q"] - self.vdd / 2

    @property
    def q_se(self) -> np.ndarray:
        """Q alone."""
        return self.v["Q"]

    def crossings(self, node: str, frac: float, rising: bool, after_ns: float = 0.0) -> list[float]:
        y, t = self.v[node] - frac * self.vdd, self.t
        s = np.sign(y)
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
        out = [t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx]
        return [x * 1e9 for x in out if x * 1e9 >= after_ns]

    def integral_pj(self, current: np.ndarray, t0_ns: float, t1_ns: float) -> float:
        """VDD x the charge of `current` over [t0, t1]."""
        grid = np.linspace(t0_ns * 1e-9, t1_ns * 1e-9, 4001)
        inside = (self.t > grid[0]) & (self.t < grid[-1])
        ts = np.concatenate([grid[:1], self.t[inside], grid[-1:]])
        return float(np.trapezoid(np.interp(ts, self.t, current), ts) * self.vdd * 1e12)

    def energy_pj(self, t0_ns: float, t1_ns: float) -> float:
        """(E_VDD + E_VSS) / 2 over [t0, t1] (the kit's convention)."""
        return (self.integral_pj(self.i_vdd, t0_ns, t1_ns) + self.integral_pj(self.i_vss, t0_ns, t1_ns)) / 2

    def settled_energy_pj(self, t0_ns: float, t1_ns: float, what: str) -> float:
        """energy_pj, refused unless the window's last fifth holds almost none of it."""
        total = self.energy_pj(t0_ns, t1_ns)
        tail = self.energy_pj(t1_ns - TAIL * (t1_ns - t0_ns), t1_ns)
        if abs(tail) > max(TAIL_SHARE * abs(total), TAIL_FLOOR_PJ):
            raise sim.SimError(f"{what}: the window {t0_ns:.3f}-{t1_ns:.3f} ns closes before the cell settles "
                               f"({tail:.2e} of {total:.2e} pJ in its last fifth)")
        return total

    def level(self, node: str, at_ns: float) -> float:
        return float(np.interp(at_ns * 1e-9, self.t, self.v[node])) / self.vdd

    def mean_power_pw(self, t0_ns: float, t1_ns: float) -> float:
        """Mean supply power over [t0, t1] (pJ per s is pW)."""
        return self.integral_pj(self.i_vdd, t0_ns, t1_ns) / ((t1_ns - t0_ns) * 1e-9)


_EXTRACT_LOCK = threading.Lock()
_EXTRACTED: dict[str, Dut] = {}


def extracted(cell: str) -> Dut:
    """Magic R+C netlist of a cell, each port its own role: our cells built fresh from source, the kit's
    sg13g2_dfrbp_1 read as it is from the kit GDS. Extracted once per process (benches and corners run side
    by side share it) and one process at a time (test workers and `make characterise` extract into the
    same folder, EXTRACT_DIR / cell)."""
    with _EXTRACT_LOCK:
        if cell not in _EXTRACTED:
            folder = EXTRACT_DIR / cell
            with kit.file_lock(EXTRACT_DIR / f"{cell}.lock"):
                if cell == KIT_FLOP:
                    gds = kit.kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
                else:
                    gds = folder / f"{cell}.gds"
                    layout.write_gds(catalog.entry(cell).build(), gds)
                rc = extract.magic(gds, cell, folder / "magic")["rc"].read_text()
            _EXTRACTED[cell] = Dut.of_subckt(cell, rc, extractor=EXTRACTOR)
        return _EXTRACTED[cell]


# the kit flop's pins under our names: its Q_N is our QB, and RESET_B is held high (never reset)
KIT_FLOP_WIRING = {"Q_N": "QB", "RESET_B": "VDD"}


def _wired(flop: Dut, name: str, wiring: dict[str, str]) -> Dut:
    """A subcircuit `name` calling the kit flop with `wiring` (kit pin -> net); its pins are the row
    cells' that remain nets."""
    nets = [wiring.get(p, p) for p in flop.ports]
    pins = [p for p in ROW_PINS if p in nets]
    wrapper = f".subckt {name} {' '.join(pins)}\nXk {' '.join(nets)} {KIT_FLOP}\n.ends\n"
    return Dut.of_subckt(name, flop.netlist + wrapper, extractor=flop.extractor)


def kit_divider() -> Dut:
    """The extracted sg13g2_dfrbp_1 wired as a divide-by-2 (Q_N to D, RESET_B high): pins CLK Q QB VDD VSS."""
    return _wired(extracted(KIT_FLOP), "dfrbp_div2", {"D": "QB", **KIT_FLOP_WIRING})


def kit_flop() -> Dut:
    """The kit's sg13g2_dfrbp_1 from its schematic netlist, RESET_B high: pins CLK D Q QB VDD VSS."""
    text = kit.kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    start = text.lower().index(f".subckt {KIT_FLOP} ")
    body = text[start:text.lower().index(".ends", start)] + ".ends\n"
    return _wired(Dut.of_subckt(KIT_FLOP, body), "kit_dff", KIT_FLOP_WIRING)
