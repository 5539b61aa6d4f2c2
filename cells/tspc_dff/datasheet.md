# tspc_dff — TSPC D flip-flop row cell

A true single-phase clock (Yuan–Svensson) rising-edge D flip-flop with buffered outputs:
stage 1 X = !D while CLK is low (P1–P2 series from VDD, N1), stage 2 Y = !X evaluated on CLK
high and precharged on CLK low (P3, N2–N3), stage 3 S3 = !Y held through CLK low (P4, N4–N5),
then Q = !S3 and QB = !Q (static inverters, so no pin ever loads a dynamic node). Pins: `D`, `CLK`
(Metal1 gate links; CLK also on its own Metal2 run), `Q`, `QB` (Metal1 spines), `VDD`/`VSS`
(Metal1 rails, 0.44 µm, centred on y = 3.78 and y = 0).

| item | value |
|---|---|
| size | 11.52 × 3.78 µm (24 CoreSites), **43.55 µm²** (kit `sg13g2_dfrbp_1`: 52.62 µm²) |
| devices | 13 × l = 0.13 µm lv MOS (hand-written schematic `tspc_dff.spice`) |
| taps | **carries its own taps**: contacted ptap/ntap strips under both rails over the full width, like the kit cells; a lone cell passes the kit DRC including LU.b |
| sign-off | kit DRC (full deck) 0 errors; kit LVS match; D/CLK labels swapped → LVS mismatch; between kit cells in flipped/mirrored rows 0 errors (`tests/test_tspc*.py`) |
| extractor of record | Magic R+C (`knip.extract.magic`) |

## Liberty (`tspc_dff.lib` typ 1.20 V 25 °C, `tspc_dff_slow.lib` mos_ss 1.08 V 125 °C)

From `python -m knip.liberty` (ngspice on the Magic R+C netlist; see the README for the method).
Delays at the middle table point (CLK slew 0.12 ns, load 6 fF); constraints at 0.02/0.4 ns slews.

| | typ | slow |
|---|---|---|
| CLK→Q rise / fall | 0.136 / 0.158 ns | 0.194 / 0.237 ns |
| CLK→QB rise / fall | 0.201 / 0.187 ns | 0.305 / 0.280 ns |
| setup (D rise / fall), worst | 0.058 / 0.156 ns | 0.081 / 0.255 ns |
| hold (D rise / fall), worst | 0.086 / −0.041 ns | 0.128 / -0.059 ns |
| min_period (wired QB → D at the pins) | 0.185 ns (5.42 GHz) | 0.305 ns (3.28 GHz) |
| CLK / D capacitance | 7.7 / 3.4 fF | 7.5 / 3.2 fF |
| leakage | 8.7 nW | 9.5 nW |

The leakage is our ngspice figure with the kit's PSP models (mean of Q = 0 and Q = 1, CLK low).
The same measurement on the kit's `sg13g2_dfrbp_1` (Magic R+C, typ) gives 3.07 nW (Q = 0) and
0.67 nW (Q = 1), mean 1.9 nW (its .lib says 567 pW): the TSPC cells leak about 4–5 × more, the
price of wide, short devices on a dynamic node that is never restored while CLK is low.

## Sizing

Same devices and reasons as `tspc_div2` (see its datasheet): the sizing targets the toggle loop
CLK↑ → Y↓ (N2–N3) → S3↑ (P4) → X (P1–P2 / N1); P4 at 1.24 µm is the largest PMOS the row allows
and was worth +13 % f_max in the schematic sweep, N4/N5 are kept small because they only load CLK
and Y. The output inverters (Q 1.0/0.5 µm, QB 0.6/0.3 µm) isolate S3 from the pins.

## Caveats

* Dynamic: S3 floats while CLK is low, X and Y while CLK is high; there is a lowest clock
  frequency (not characterised). Do not gate CLK for long with data to keep.
* Setup/hold are pass/fail bisections (D captured or not, 8 ps resolution), not a 10 % push-out
  criterion.
