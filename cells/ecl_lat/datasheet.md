# ecl_lat

Bipolar current-mode (ECL family) D latch on npn13G2, on the KNIP differential slice template. Views beside this file: `ecl_lat.spice` (hand-written schematic), `ecl_lat.lef` (block LEF, Metal2 pins), `ecl_lat.v` (behavioural model with specify). Generator: `knip/cells/ecl.py`; tail bias from `bias_ecl`.

## Pins and supply

CK/CKB (differential clock), D/DB (data), Q/QB (outputs), VB (tail bias from `bias_ecl`), VDD/VSS (Metal1 rails). Supply 2.5 V (-10 % at ss), clock common mode 1.6 V (scaled with the supply at ss).

## Devices (per latch)

| device | size |
|---|---|
| QT | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| RE | rppd 4.8u x 0.5u |
| QC | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QCB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QD | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QDB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QLA | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QLB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| RQ | rppd 2.2u x 0.5u |
| RQB | rppd 2.2u x 0.5u |

**No emitter followers.** With a follower in front of each pair input, the off transistor of a pair sees VCE = VBE(follower) + VBE(on side), two junction drops at high current density, above the npn13G2 model's vce_max of 1.6 V at hbt_typ; the outputs therefore drive the next pair directly. The price is the loading of each output by two pair bases (their diffusion capacitance scales with swing x transit time / VT) and by the channel wiring to the other latch.

**Current density.** fT of one npn13G2 Nx=1 from the kit model:

| Ic (mA), Nx=1 | 0.25 | 0.5 | 1 | 1.5 | 2 | 2.5 | 3 | 3.5 | 4 | 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| fT (GHz), hbt_typ, 27 C | 210 | 298 | 372 | 402 | 413 | 415 | 410 | 398 | 379 | 331 |
| fT (GHz), hbt_wcs, 125 C | 141 | 202 | 256 | 278 | 286 | 286 | 275 | 258 | 236 | 173 |

fT peaks at 415 GHz near 2.5 mA per emitter at hbt_typ and at 286 GHz near 2 mA at hbt_wcs (VCE = 1 V, kit model without layout).

Each pair and the tail use Nx=2 so that the tail current sits on the flat top of the fT curve per emitter (currents in the bias table of `bias_ecl` and below), inside the model's stated valid range of 3 mA per emitter, while the doubled current halves the load resistance for a given swing and so the delay the channel wiring adds.

## Headroom (extracted ÷2 and its reference, every HBT)

Transients at 10, 40 GHz input, 400 mV differential peak; DC with the clock held high. VBC is forward when positive (quasi-saturation, not breakdown); the reverse VCB is far below the model's vbc_max.

| devices | corner | VCE max DC / transient (V) | VBC max forward DC / transient (V) | VCB max reverse (V) | vs vce_max |
|---|---|---|---|---|---|
| QD/QDB/QLA/QLB (data and latch pairs) | tt (hbt_typ) | 0.969 / 1.168 | 0.571 / 0.598 | 0.610 | below 1.6 V by 0.43 V |
| QC/QCB (clock pairs) | tt (hbt_typ) | 0.994 / 1.062 | 0.272 / 0.552 | 0.431 | below 1.6 V by 0.54 V |
| QT (tails) | tt (hbt_typ) | 0.592 / 0.581 | 0.369 / 0.505 | -0.363 | below 1.6 V by 1.02 V |
| QREF (bias_ecl, diode) | tt (hbt_typ) | 0.840 / 0.843 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.76 V |
| QD/QDB/QLA/QLB (data and latch pairs) | ss (hbt_wcs) | 0.881 / 1.061 | 0.419 / 0.441 | 0.457 | below 1.6 V by 0.54 V |
| QC/QCB (clock pairs) | ss (hbt_wcs) | 0.933 / 0.975 | 0.276 / 0.493 | 0.454 | below 1.6 V by 0.63 V |
| QT (tails) | ss (hbt_wcs) | 0.579 / 0.566 | 0.300 / 0.436 | -0.294 | below 1.6 V by 1.03 V |
| QREF (bias_ecl, diode) | ss (hbt_wcs) | 0.754 / 0.758 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.84 V |

## Measured (ecl_div2, extracted)

The latch is measured in its divider `ecl_div2`: current per latch is half the divider's, the clock-to-Q delay is the slave latch's, the maximum rate the divider's.

| figure | tt | ss |
|---|---|---|
| corner (MOS / HBT / RES, T, supply) | mos_tt / hbt_typ / res_typ, 27 C, 2.50 V | mos_ss / hbt_wcs / res_wcs, 125 C, 2.25 V |
| supply current (mA) | 10.601 | 7.559 |
| power (mW) | 26.503 | 17.008 |
| output swing Q, single-ended p-p (V) | 0.506 at 50.00 GHz | 0.419 at 30.00 GHz |
| output swing Q-QB p-p (V) | 0.914 | 0.759 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 6.7 | 8.9 |
| highest toggle rate (GHz, input amplitude) | 90.00 (400 mV) | 57.56 (400 mV) |
| self-oscillation (GHz, output) | 21.97 | 18.19 |
| band divided at 200 mV (GHz) | 2.8-88.7 | 3.1-56.7 |
| area (um2, prBoundary) | 1587.0 | 1587.0 |
| time-step check: swing at step, step/2 (V) | 0.506, 0.508 | 0.419, 0.420 |

Stated point, checked in CI at tt and ss on the extracted netlist (`tests/test_models.py`): at 30 GHz and 400 mV input it divides, follows its Verilog model (clock edge and output sequence) and gives at least 0.6 V Q-QB p-p.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), [sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_ecl_div2.png).

Every figure above comes from the Magic R+C (kit magicrc, ext2spice with extresist) netlist (npn13G2 repaired: Nx, we, le and the emitter net from the layout).
