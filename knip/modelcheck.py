"""The Verilog model against the extracted netlist: the same clock (and data) into both, the output
sampled once per clock period at the same instants, the two bit sequences compared.

The spice side drives sines like the divider benches (differential CK/CKB around a common mode, or a
single-ended CLK around VDD/2) and, for cells with a data input, a square data pattern that changes
half a period after each rising clock edge. The Verilog side (Icarus, specify delays on) sees ideal
edges at the sines' zero crossings. A divider's initial state is arbitrary in the circuit, so its
sequence is compared up to inversion; a data cell's must match exactly after its first capture.
Sampled once per period, a divider that toggles on the other clock edge gives the same sequence, so its
edge is checked apart: the circuit's output must cross nearer the model's delay after the rising edge
than half a period later (`edge_problem`)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np

from . import bench, divbench as B, kit, sim

SAMPLE_AT = 0.9          # fraction of the period after each rising clock edge


def spice_bits(dut: bench.Dut, corner: sim.Corner, f_hz: float, amp: float, cycles: int, work: Path,
               data: list[int] | None = None) -> list[int]:
    """Output bits at (k + SAMPLE_AT) / f for k = 0 .. cycles - 1 from the extracted netlist."""
    if data is None:
        w = B.simulate(dut, corner, work, f_hz, amp, cycles=cycles)
    else:
        w = _simulate_with_data(dut, corner, f_hz, amp, cycles, work, data)
    times = (np.arange(cycles) + SAMPLE_AT) / f_hz
    return [int(v > 0) for v in np.interp(times, w.t, w.q)]


def _simulate_with_data(dut: bench.Dut, corner: sim.Corner, f_hz: float, amp: float, cycles: int, work: Path,
                        data: list[int]) -> bench.Wave:
    """The divider bench's deck with data sources on D (and DB): levels VDD and VDD - 0.4 V for the
    differential cells (a CML output's), rail to rail for CMOS."""
    period = 1 / f_hz
    vdd = dut.vdd * corner.vdd_scale
    hi, lo = (vdd, vdd - 0.4) if dut.differential else (vdd, 0.0)
    edge = period / 20

    def pwl(bits: list[int]) -> str:
        pts, level = [f"0 {hi if bits[0] else lo}"], bits[0]
        for k, b in enumerate(bits[1:], 1):
            t = (k - 0.5) * period
            pts += [f"{t:.6e} {hi if level else lo}", f"{t + edge:.6e} {hi if b else lo}"]
            level = b
        return "pwl(" + " ".join(pts) + ")"
    deck = B._deck(dut, corner, f_hz, amp, cycles, B.step_s(dut, f_hz), "wave.txt")
    sources = f"Vd d 0 {pwl(data)}\n" + (f"Vdb db 0 {pwl([1 - b for b in data])}\n" if dut.differential else "")
    deck = deck.replace("\nXDUT ", "\n" + sources + "XDUT ", 1)
    work = Path(work) / f"data_{corner.name}_{f_hz / 1e9:.3f}G".replace(".", "p")
    return B.read_wave(dut, corner, work, sim.run(deck, work, "bench"))


TESTBENCH = """`timescale 1ps/1fs
module tb;
  reg clk = 1'b0, d = 1'b0;
  wire q, qb;
  {instance}
  integer c, k;   // one loop variable per process: a shared one would end both loops half way
  reg [{cycles}-1:0] pattern = {data};
  initial begin
    d = pattern[0];
    for (c = 0; c < {cycles}; c = c + 1) begin
      clk = 1'b1;
      #({half});
      clk = 1'b0;
      if (c + 1 < {cycles}) d = pattern[c + 1];   // the data changes mid-hold, as in the spice bench
      #({half});
    end
  end
  initial begin
    #({first_sample});
    for (k = 0; k < {cycles}; k = k + 1) begin
      $display("bit %0d", q);
      #({period});
    end
    $finish;
  end
endmodule
"""


def verilog_bits(model: Path, module: str, pins: dict[str, str], f_hz: float, cycles: int, work: Path,
                 data: list[int] | None = None) -> list[int]:
    """Output bits of the behavioural model under ideal edges at the same instants."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    period_ps = 1e12 / f_hz
    conn = {"CK": "clk", "CKB": "~clk", "CLK": "clk", "D": "d", "DB": "~d", "Q": "q", "QB": "qb", "VB": "1'b0"}
    ports = ", ".join(f".{p}({conn[role]})" for role, p in pins.items() if role in conn)
    bits = "".join(str(b) for b in reversed(data or [0] * cycles))
    tb = TESTBENCH.format(instance=f"{module} dut ({ports});", cycles=cycles, half=f"{period_ps / 2:.3f}",
                          period=f"{period_ps:.3f}", first_sample=f"{period_ps * SAMPLE_AT:.3f}",
                          data=f"{cycles}'b{bits}")
    (work / "tb.v").write_text(tb)
    exe = kit.tool("iverilog")
    out = subprocess.run([exe, "-gspecify", "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(model)],
                         capture_output=True, text=True)
    if out.returncode:
        raise RuntimeError(f"iverilog failed on {model}: {out.stderr}")
    run = subprocess.run(["vvp", str(work / "tb.vvp")], capture_output=True, text=True)
    found = [int(m) for m in re.findall(r"^bit (\d)", run.stdout, re.M)]
    if len(found) != cycles:
        raise RuntimeError(f"the model printed {len(found)} of {cycles} bits: {run.stdout[-500:]}")
    return found


def specify_delay_s(model: Path, pin: str = "Q") -> float:
    """The rise delay of the clock-to-`pin` arc in a model's specify block, in seconds (its `timescale unit)."""
    text = Path(model).read_text()
    unit = re.search(r"`timescale\s+1\s*(ps|ns)", text)
    if not unit:
        raise ValueError(f"{model}: no `timescale of 1ps or 1ns to read its specify delays in")
    m = re.search(rf"\((?:CK|CLK) => {pin}\)\s*=\s*\(\s*([0-9.]+)", text)
    if not m:
        raise ValueError(f"{model}: no clock-to-{pin} arc in its specify block")
    return float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9}[unit.group(1)]


def edge_problem(w: bench.Wave, f_hz: float, model: Path, vdd: float) -> str | None:
    """Why the circuit's output does not follow the model's clock edge, or None. The circuit's delay
    (rising input crossing to output crossing, divbench.clock_to_q_s) must lie within a quarter period
    of the model's: a toggle on the other edge is half a period away."""
    period = 1 / f_hz
    circuit, model_d = B.clock_to_q_s(w, f_hz, vdd), specify_delay_s(model)
    off = (circuit - model_d + period / 2) % period - period / 2
    if abs(off) >= period / 4:
        return (f"the circuit's output crosses {circuit * 1e12:.1f} ps after the rising clock edge, the model's "
                f"{model_d * 1e12:.1f} ps: {off * 1e12:+.1f} ps of a {period * 1e12:.1f} ps period")
    return None
