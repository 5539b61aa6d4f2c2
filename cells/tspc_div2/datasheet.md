# tspc_div2 — TSPC divide-by-2 row cell

A true single-phase clock (Yuan–Svensson) flip-flop whose stage-3 output S3 (= QB) is fed back to
D inside the cell: Q toggles on every rising CLK edge. Built as the rival of a CML divider for the
first stage of a radar PLL. Pins: `CLK` (Metal1 gate link, and its own Metal2 run), `Q`, `QB`
(Metal1 spines), `VDD`/`VSS` (Metal1 rails, 0.44 µm, centred on y = 3.78 and y = 0).

| item | value |
|---|---|
| size | 11.52 × 3.78 µm (24 CoreSites), **43.55 µm²** (kit `sg13g2_dfrbp_1`: 52.62 µm²) |
| devices | 13 × l = 0.13 µm lv MOS (hand-written schematic `tspc_div2.spice`) |
| taps | **carries its own taps**: contacted ptap/ntap strips under both rails over the full width, like the kit cells; a lone cell passes the kit DRC including LU.b |
| sign-off | kit DRC (full deck) 0 errors; kit LVS match; between kit cells in flipped/mirrored rows 0 errors (`tests/test_tspc*.py`) |
| extractor of record | Magic R+C (`knip.extract.magic`) |

## Speed and energy (Magic R+C, mos_tt, 1.2 V; same bench for both, 2 fF on Q)

| divider | f_max | energy per output cycle at 2 GHz |
|---|---|---|
| **tspc_div2** | **6.29 GHz** | **46.9 fJ** |
| kit `sg13g2_dfrbp_1`, QN → D | 2.64 GHz | 129.2 fJ |

`tests/test_tspc_speed.py` measures both every run and asserts f_max ≥ 2 × the kit flop's and lower
energy. Bench (`knip.liberty.divider_wave`/`divides`): 16 clock cycles, edges min(5 % T, 20 ps);
a frequency passes when Q makes 8 full-swing (20/80 %) alternating edges in the last 8 cycles.
Slow corner (mos_ss, 1.08 V, 125 °C): min_period in `tspc_div2_slow.lib`.

## Liberty (`tspc_div2.lib` typ 1.20 V 25 °C, `tspc_div2_slow.lib` mos_ss 1.08 V 125 °C)

From `python -m knip.liberty` (ngspice on the Magic R+C netlist; see the README for the method).
Middle table point (CLK slew 0.12 ns, load 6 fF):

| | typ | slow |
|---|---|---|
| CLK→Q rise / fall | 0.171 / 0.178 ns | 0.249 / 0.267 ns |
| CLK→QB rise / fall | 0.221 / 0.221 ns | 0.249 / 0.267 nsB |
| min_period | 0.159 ns | 0.255 ns |
| CLK capacitance | 8.7 fF | 8.4 fF |
| leakage | 10.9 nW | 12.8 nW |

## Sizing (all l = 0.13 µm, one finger each)

| device | w (µm) | why |
|---|---|---|
| P1, P2 (stage 1 pull-up, series) | 1.0, 1.0 | X must rise through two series PMOS within the CLK-low half |
| N1 (stage 1 pull-down) | 0.5 | X falls during CLK high too, so it has the whole period |
| P3 (Y precharge) | 0.8 | precharges Y in the low half; wider only loads CLK |
| N2, N3 (Y evaluate, series) | 0.66, 0.96 | first step of the loop after the CLK edge; N2 is a stacked device lifted off the rail by M1.b, and 0.66 µm is the most that stays NW.d below the NWell band |
| P4 (S3 rise) | 1.24 | the slowest edge of the loop; schematic sweep: 1.0 → 1.6 µm gave +13 % f_max; 1.24 µm is the tallest PMOS between the NWell edge (NW.c) and the ntap strip (pSD.d1) |
| N4, N5 (S3 fall, series) | 0.66, 0.52 | only discharge S3 in the high half; wider loads CLK and Y and was slower in the sweep |
| P6/N6 (Q inverter) | 1.0 / 0.5 | drives Q and the QB inverter |
| P7/N7 (QB inverter) | 0.6 / 0.3 | small: QB is not on the loop |

Schematic sweep (ngspice, mos_tt, 2 fF on Q): first sizing 6.9 GHz, this sizing 8.1 GHz; after
Magic R+C extraction 6.29 GHz.

## Caveats

* Dynamic logic: S3 floats while CLK is low and X/Y while CLK is high, so there is a **lowest**
  clock frequency (leakage); it is far below any PLL reference rate but not characterised.
* Leakage (mean of both states, CLK low) is about 4–5 × that of the kit's `sg13g2_dfrbp_1` measured
  the same way (1.9 nW at typ); see the `tspc_dff` datasheet.
* It powers up in either state (no reset); the Verilog model starts at Q = 0.
