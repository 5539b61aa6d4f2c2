# tspc_div2 — TSPC divide-by-2 row cell

The same TSPC flip-flop with its stage-3 output S3 (= QB) fed back to D inside the cell: Q toggles on every rising CLK edge. Built as the rival of a CML divider for the first stage of a radar PLL. Pins: `CLK` (Metal1 gate link, and its own Metal2 run), `Q`, `QB` (Metal1 spines), `VDD`/`VSS`.

Views beside this file: `tspc_div2.spice` (hand-written schematic), `tspc_div2.lef`, `tspc_div2.lib` / `tspc_div2_slow.lib` (Liberty from our ngspice runs), `tspc_div2.v` (Verilog with specify from the typical Liberty). Generator: `knip/cells/tspc.py`. Every number below is written from the measurements (`python -m knip report`).

| item | value |
|---|---|
| size | 11.52 × 3.78 µm (24 CoreSites), **43.55 µm²** (kit `sg13g2_dfrbp_1`: 52.62 µm²) |
| rails | Metal1 VSS y = -0.22..0.22 µm, VDD y = 3.56..4.00 µm, as the kit's rows |
| devices | 13 lv MOS, l = 0.13 µm (hand-written schematic `tspc_div2.spice`) |
| taps | **carries its own taps**: contacted ptap/ntap strips under both rails over the full width, like the kit cells; a lone cell passes the kit DRC including LU.b |
| sign-off | kit DRC (full deck) 0 errors; kit LVS match; between kit cells in flipped/mirrored rows 0 errors (`tests/test_tspc*.py`); placed and routed in the ORFS block (`tests/test_block.py`) |
| extractor of record | Magic R+C (`knip.extract.magic`) |

## Liberty (`tspc_div2.lib` typ: mos_tt 1.20 V 25 °C, `tspc_div2_slow.lib` slow: mos_ss 1.08 V 125 °C)

From `make liberty` (ngspice on the Magic R+C netlist; method in the README). Delays at the middle table point (CLK slew 0.12 ns, load 6 fF), kit thresholds (50 % delay, 20/80 % transition).

| | typ | slow |
|---|---|---|
| CLK→Q rise / fall (ns) | 0.187 / 0.179 | 0.276 / 0.265 |
| Q transition rise / fall (ns) | 0.060 / 0.053 | 0.092 / 0.085 |
| CLK→QB rise / fall (ns) | 0.218 / 0.233 | 0.327 / 0.355 |
| QB transition rise / fall (ns) | 0.057 / 0.059 | 0.088 / 0.100 |
| min_period (ns) | 0.137 (7.29 GHz) | 0.229 (4.36 GHz) |
| CLK capacitance (fF) | 9.1 | 9.1 |
| leakage, mean of Q = 0 and 1, CLK low (nW) | 9.7 | 12.1 |

## Against the kit flop (square clock, knip.rowbench)

Both dividers after Magic R+C extraction on the same bench: a square clock with edges of min(5 % T, 20 ps), 2 fF on Q; tspc_dff measures as tspc_div2 (the same flop).

| divider | corner | f_max (GHz) | lowest toggle rate (kHz) | energy per output cycle (fJ, at) |
|---|---|---|---|---|
| **tspc_div2** | typ (typ_1p20V_25C) | 7.30 | <= 10 | 51.0 at 2 GHz |
| **tspc_div2** | slow (slow_1p08V_125C) | 4.36 | 30.51 | 41.2 at 1 GHz |
| kit `sg13g2_dfrbp_1`, QN → D | typ (typ_1p20V_25C) | 2.64 | none (static) | 137.3 at 2 GHz |
| kit `sg13g2_dfrbp_1`, QN → D | slow (slow_1p08V_125C) | 1.62 | none (static) | 111.0 at 1 GHz |

tspc_div2 against the kit flop: typ: 2.76 × the f_max (1.96 × the highest toggle rate on the shared sine bench), 0.37 × the energy; slow: 2.69 × the f_max (2.14 × the highest toggle rate on the shared sine bench), 0.37 × the energy.

## Shared first-stage bench (sine clock, knip.charz)

The bench every first-stage rival takes: a sine clock around VDD/2, 5 fF on each output; the stated amplitude of CMOS rivals is rail to rail (600 mV peak). A sine's slope is what a VCO gives, and a dynamic flop is slower on it than on the square clock above: its precharge and evaluate devices conduct together while the clock crosses mid-rail.

| figure | typ | slow |
|---|---|---|
| corner (MOS / HBT / RES, temperature, supply) | mos_tt / hbt_typ / res_typ, 25 C, 1.20 V | mos_ss / hbt_wcs / res_wcs, 125 C, 1.08 V |
| clock common mode (V) | 0.600 | 0.540 |
| point of the figures below (input frequency, amplitude as peak around the clock's DC level) | 2 GHz, 600 mV | 2 GHz, 600 mV |
| supply current (mA) | 0.0499 | 0.0434 |
| power (mW) | 0.0599 | 0.0469 |
| energy per output cycle (fJ, supply) | 59.9 | 46.9 |
| output swing Q, single-ended p-p (V) | 1.267 | 1.142 |
| output swing Q-QB p-p (V) | 2.465 | 2.220 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 208.5 | 302.2 |
| highest toggle rate (GHz, input amplitude, limit) | 4.69 (600 mV) | 3.12 (600 mV) |
| toggle rate per power (GHz/mW) | 78.2 | 66.5 |
| highest toggle rate against the kit flop ÷2 (dfrbp_div2), same bench | 1.96x | 2.14x |
| self-oscillation, clock held at its common mode (GHz) | 0.637 (output) | 0.34 (output) |
| band divided at 200 mV (GHz) | <=0.5-1.92 | <=0.5-1.15 |
| area (um2, prBoundary) | 43.5 | 43.5 |
| time-step check, step / half step: swing Q (V); current (mA); delay (ps) | 1.267 / 1.270; 0.050 / 0.050; 208.5 / 208.3 | 1.142 / 1.144; 0.043 / 0.043; 302.2 / 302.1 |

The clock's DC level (the single-ended clock swings around it) scales with the supply like every DC level of the bench: 0.600 V at typ (supply 1.20 V), 0.540 V at slow (supply 1.08 V); the figures at the lower supply are taken at that lower level.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity typ](../../build/report/sensitivity_typ.png), [sensitivity slow](../../build/report/sensitivity_slow.png), [transient](../../build/report/transient_tspc_div2.png).

## Sizing (all l = 0.13 µm, one finger each)

| device | w (µm) | why |
|---|---|---|
| P1, P2 | 1, 1 | stage 1 pull-up, series: X must rise through both within the CLK-low half |
| N1 | 0.5 | stage 1 pull-down: X also falls during CLK high, so it has the whole period |
| P3 | 0.8 | Y precharge in the low half; wider only loads CLK |
| N2, N3 | 0.66, 0.96 | Y evaluate, series: the first step of the toggle loop after the CLK edge; N2 is lifted off the rail by M1.b, and its width is the most that stays NW.d below the NWell band |
| P4 | 1.24 | S3 rise, the slowest edge of the loop: the tallest PMOS between the NWell edge (NW.c) and the ntap strip (pSD.d1); the schematic sweep gained f_max up to this width |
| N4, N5 | 0.66, 0.52 | S3 fall, series: only discharge S3 in the high half; wider loads CLK and Y and was slower |
| P6, N6 | 1, 0.5 | Q inverter: drives Q and the QB inverter |
| P7, N7 | 0.6, 0.3 | QB inverter: small, QB is not on the loop |

## Caveats

* Dynamic logic: S3 floats while CLK is low and X/Y while CLK is high, so there is a **lowest** clock frequency, set by leakage: <= 10 kHz at typ (25 C), 30.51 kHz at slow (125 C) on the row bench ("<=": it still divides at the search's floor); it lies far below any PLL reference rate, but a gated or stopped clock loses the state.
* It runs free with no clock swing: with CLK held at VDD/2 every stage conducts like an inverter, and the loop D → X → Y → S3 → D holds three inversions, a ring oscillator. Its output frequency, measured on the shared bench: 0.637 GHz at typ (CLK at 0.60 V), 0.34 GHz at slow (CLK at 0.54 V). A clock that idles at mid-rail (an AC-coupled VCO that stops, say) leaves a free-running output, not a silent one.
* The leakage in the Liberty table is our ngspice figure with the kit's PSP models.
* It powers up in either state (no reset); the Verilog model starts at Q = 0.
* Its shared-bench toggle rate (sine clock) is below the square-clock f_max: drive it from a buffer with sharp edges where the last GHz matters.
