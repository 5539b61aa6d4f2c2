# tspc_dff — TSPC D flip-flop row cell

A true single-phase clock (Yuan–Svensson) rising-edge D flip-flop with buffered outputs: stage 1 X = !D while CLK is low (P1–P2 series from VDD, N1), stage 2 Y = !X evaluated on CLK high and precharged on CLK low (P3, N2–N3), stage 3 S3 = !Y held through CLK low (P4, N4–N5), then Q = !S3 (P6/N6) and, through an internal inverter QI = !S3 (P8/N8), QB = !QI (P7/N7): static inverters, so no pin ever loads a dynamic node, and each output has its own driver from S3, so a load on one output does not slow the other. Pins: `D`, `CLK` (Metal1 gate links; CLK also on its own Metal2 run), `Q`, `QB` (Metal1 spines), `VDD`/`VSS`.

Views beside this file: `tspc_dff.spice` (hand-written schematic), `tspc_dff.lef`, `tspc_dff.lib` / `tspc_dff_slow.lib` (Liberty from our ngspice runs), `tspc_dff.v` (Verilog with specify from the typical Liberty). Generator: `knip/cells/tspc.py`. Every number below is written from the measurements (`python -m knip report`).

| item | value |
|---|---|
| size | 12.96 × 3.78 µm (27 CoreSites), **48.99 µm²** (kit `sg13g2_dfrbp_1`: 52.62 µm²) |
| rails | Metal1 VSS y = -0.22..0.22 µm, VDD y = 3.56..4.00 µm, as the kit's rows |
| devices | 15 lv MOS, l = 0.13 µm (hand-written schematic `tspc_dff.spice`) |
| taps | **carries its own taps**: contacted ptap/ntap strips under both rails over the full width, like the kit cells; a lone cell passes the kit DRC including LU.b |
| sign-off | kit DRC (full deck) 0 errors; kit LVS match; between kit cells in flipped/mirrored rows 0 errors (`tests/test_tspc*.py`); placed and routed in the ORFS block (`tests/test_block.py`) |
| extractor of record | Magic R+C (`knip.extract.magic`) |

## Liberty (`tspc_dff.lib` typ: mos_tt 1.20 V 25 °C, `tspc_dff_slow.lib` slow: mos_ss 1.08 V 125 °C)

From `make liberty` (ngspice on the Magic R+C netlist; every entry and what it means in the README), each entry checked in CI against a simulation of its own (`knip.libcheck`). Delays, transitions and energies at the middle table point (CLK slew 0.3 ns, load 10 fF), kit thresholds (50 % delay, 20/80 % transition), energies (E_VDD + E_VSS) / 2 of the cell itself: the outputs' tables leave out their loads' ½·C·VDD², which OpenSTA adds as switching power (README: what OpenSTA's report_power gives). Every constraint is the worst over the states the cell can be in.

| | typ | slow |
|---|---|---|
| CLK→Q rise / fall (ns) | 0.224 / 0.216 | 0.315 / 0.326 |
| Q transition rise / fall (ns) | 0.072 / 0.061 | 0.106 / 0.101 |
| CLK→QB rise / fall (ns) | 0.272 / 0.294 | 0.415 / 0.432 |
| QB transition rise / fall (ns) | 0.087 / 0.090 | 0.135 / 0.152 |
| internal energy of an edge that switches Q (Q's and QB's tables), Q rising / falling (fJ) | 14.9 / 19.0 | 11.9 / 15.2 |
| a clock cycle that keeps Q = 1 / Q = 0, CLK slew 0.1 ns (fJ) | 0.01 / 14.21 | 0.03 / 11.40 |
| setup, D rise / fall, fastest slews / worst of the table (ns) | 0.006 / 0.061 / 0.296 | 0.013 / 0.091 / 0.467 |
| hold, D rise / fall, fastest slews / worst of the table (ns) | 0.023 / -0.003 / 0.144 | 0.036 / 0.008 / 0.236 |
| min pulse width high / low at CLK slew 0.02 ns, worst state (ns) | 0.071 / 0.045 | 0.109 / 0.061 |
| min_period (ns) | 0.196 (5.12 GHz) | 0.323 (3.10 GHz) |
| CLK capacitance (fF) / max_transition (ns) | 7.5 / 1.2 | 7.2 / 1.2 |
| D capacitance (fF) / max_transition (ns) | 3.3 / 1.2 | 3.1 / 1.2 |
| leakage 1 µs after the last edge, mean (min–max of 8 states) (pW) | 171 (64–276) | 1139 (755–1494) |

## Against the kit flop (square clock, knip.rowbench)

Both dividers after Magic R+C extraction on the same bench: a square clock with edges of min(5 % T, 20 ps), 2 fF on Q; tspc_dff measures as tspc_div2 (the same flop).

| divider | corner | f_max (GHz) | lowest toggle rate (kHz) | energy per output cycle (fJ, at) |
|---|---|---|---|---|
| **tspc_div2** | typ (typ_1p20V_25C) | 6.73 | <= 10 | 57.0 at 2 GHz |
| **tspc_div2** | slow (slow_1p08V_125C) | 4.02 | 26.42 | 46.1 at 1 GHz |
| kit `sg13g2_dfrbp_1`, QN → D | typ (typ_1p20V_25C) | 2.64 | none (static) | 137.3 at 2 GHz |
| kit `sg13g2_dfrbp_1`, QN → D | slow (slow_1p08V_125C) | 1.62 | none (static) | 111.0 at 1 GHz |

tspc_div2 against the kit flop: typ: 2.54 × the f_max (1.62 × the highest toggle rate on the shared sine bench), 0.42 × the energy; slow: 2.48 × the f_max (1.81 × the highest toggle rate on the shared sine bench), 0.42 × the energy.

Plots of the divider built from this flop (`tspc_div2`, shared bench): [sensitivity typ](../../build/report/sensitivity_typ.png), [sensitivity slow](../../build/report/sensitivity_slow.png), [transient](../../build/report/transient_tspc_div2.png).

## Sizing (all l = 0.13 µm, one finger each)

| device | w (µm) | why |
|---|---|---|
| P1, P2 | 1, 1 | stage 1 pull-up, series: X must rise through both within the CLK-low half |
| N1 | 0.5 | stage 1 pull-down: X also falls during CLK high, so it has the whole period |
| P3 | 0.8 | Y precharge in the low half; wider only loads CLK |
| N2, N3 | 0.66, 0.96 | Y evaluate, series: the first step of the toggle loop after the CLK edge; N2 is lifted off the rail by M1.b, and its width is the most that stays NW.d below the NWell band |
| P4 | 1.24 | S3 rise, the slowest edge of the loop: the tallest PMOS between the NWell edge (NW.c) and the ntap strip (pSD.d1); the schematic sweep gained f_max up to this width |
| N4, N5 | 0.66, 0.52 | S3 fall, series: only discharge S3 in the high half; wider loads CLK and Y and was slower |
| P6, N6 | 1, 0.5 | Q inverter: drives the Q pin and nothing else, so a load on Q slows Q alone |
| P8, N8 | 0.6, 0.3 | QI inverter (internal, S3 to the QB inverter): it drives only the P7/N7 gates (0.9 um) and its spine, so at their size it works at fan-out 1 and its edge depends on no pin load; smaller would slow QB at fan-out 2, wider only adds gate to S3, the loop's slowest node in tspc_div2 (this adds 0.9 um there, against 1.5 um for the Q inverter); P twice N as in every inverter here |
| P7, N7 | 0.6, 0.3 | QB inverter: small, QB is not on the loop; fed from QI, so Q's load does not reach it |

## Caveats

* Dynamic logic: S3 floats while CLK is low and X/Y while CLK is high, so there is a **lowest** clock frequency, set by leakage: <= 10 kHz at typ (25 C), 26.42 kHz at slow (125 C) on the row bench ("<=": it still divides at the search's floor); it lies far below any PLL reference rate, but a gated or stopped clock loses the state.
* Wired as a divider (`tspc_div2`, D fed from S3), it runs free with no clock swing: with CLK held at VDD/2 every stage conducts like an inverter, and the loop D → X → Y → S3 → D holds three inversions, a ring oscillator. Its output frequency, measured on the shared bench: 0.593 GHz at typ (CLK at 0.60 V), 0.319 GHz at slow (CLK at 0.54 V). A clock that idles at mid-rail (an AC-coupled VCO that stops, say) leaves a free-running output, not a silent one.
* Leakage depends on the time since the last edge: the switched nodes settle, then the floating ones drift. The Liberty's is read 1 µs after the last edge, per state, with the kit's PSP models and no resistor to ground in the decks (ngspice's `rshunt` adds current of its own); their mean is cell_leakage_power, as the kit's. After the read, a state holds while its supply power stays below 2× its reading and Q keeps its value: 3.7 µs at typ (25 C; shortest: `!CLK&D&!Q`); 1.8 µs at slow (125 C; shortest: `CLK&!D&Q`) (`make characterise`, measurements `leak_hold_us`). Beyond that, hot, a floating node nears mid-rail: the current runs away to microwatts or Q is lost, as with a stopped clock.
* Its constraints hold for clock phases up to 1 µs (clocks of 500 kHz and faster at 50 % duty), each the worse of a phase of the cell's settling time and one of that length after the edge: near a pulse width's or a hold's boundary the edge leaves a node part-way, and it drifts while the next phase lasts. Setup and hold also hold with D settling in the high phase after the edge before, as a flop of the same clock drives it, which makes hold with D falling longer than D settling in the low phase (README).
* It powers up in either state (no reset); the Verilog model starts at Q = 0.
* CLK edges slower than 1.2 ns (20–80 %) are outside its tables (max_transition); with much slower ones the precharge and evaluate devices conduct together and it stops dividing.
* Setup/hold follow a 20 % CLK→Q push-out (the criterion the kit's own tables follow, measured on its flop: README), not a pass/fail bisection, which is optimistic; and never lie within 1 ps of a D timing at which the capture fails outright.
