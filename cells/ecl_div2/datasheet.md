# ecl_div2

Bipolar current-mode (ECL family) divide-by-2 (master-slave, slave QB fed back to master D) on npn13G2, on the KNIP differential slice template. Views beside this file: `ecl_div2.spice` (hand-written schematic), `ecl_div2.lef` (block LEF, Metal2 pins), `ecl_div2.v` (behavioural model with specify). Generator: `knip/cells/ecl.py`; tail bias from `bias_ecl`.

## Pins and supply

CK/CKB (differential clock), Q/QB (outputs), VB (tail bias from `bias_ecl`), VDD/VSS (Metal1 rails). Supply 2.5 V (-10 % at ss), clock common mode 1.6 V (scaled with the supply at ss).

## Devices (per latch)

| device | size |
|---|---|
| QT | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| RE | rppd 4u x 0.5u |
| QC | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QCB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QD | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QDB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QLA | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QLB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| RQ | rppd 2.6u x 0.5u |
| RQB | rppd 2.6u x 0.5u |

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
| QC/QCB (clock pairs) | tt (hbt_typ) | 0.988 / 1.057 | 0.254 / 0.474 | 0.439 | below 1.6 V by 0.54 V |
| QD/QDB/QLA/QLB (data and latch pairs) | tt (hbt_typ) | 0.954 / 1.086 | 0.440 / 0.476 | 0.481 | below 1.6 V by 0.51 V |
| QT (tails) | tt (hbt_typ) | 0.590 / 0.579 | 0.359 / 0.502 | -0.353 | below 1.6 V by 1.02 V |
| QREF (bias_ecl, diode) | tt (hbt_typ) | 0.841 / 0.843 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.76 V |
| QC/QCB (clock pairs) | ss (hbt_wcs) | 1.010 / 0.972 | 0.262 / 0.438 | 0.547 | below 1.6 V by 0.63 V |
| QD/QDB/QLA/QLB (data and latch pairs) | ss (hbt_wcs) | 0.872 / 1.005 | 0.344 / 0.360 | 0.364 | below 1.6 V by 0.59 V |
| QT (tails) | ss (hbt_wcs) | 0.576 / 0.562 | 0.293 / 0.435 | -0.288 | below 1.6 V by 1.04 V |
| QREF (bias_ecl, diode) | ss (hbt_wcs) | 0.755 / 0.759 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.84 V |

## Measured (ecl_div2, extracted)

| figure | tt | ss |
|---|---|---|
| corner (MOS / HBT / RES, T, supply) | mos_tt / hbt_typ / res_typ, 27 C, 2.50 V | mos_ss / hbt_wcs / res_wcs, 125 C, 2.25 V |
| supply current (mA) | 9.493 | 6.866 |
| power (mW) | 23.732 | 15.449 |
| output swing Q, single-ended p-p (V) | 0.439 at 40.00 GHz | 0.344 at 30.00 GHz |
| output swing Q-QB p-p (V) | 0.805 | 0.611 |
| clock-to-Q delay (ps) | 18.9 | 25.0 |
| highest toggle rate (GHz, input amplitude) | 80.00 (400 mV) | 50.00 (400 mV) |
| self-oscillation (GHz, output) | 24.33 | 19.75 |
| band divided at 200 mV (GHz) | 10.0-78.7 | 10.0-48.6 |
| area (um2, prBoundary) | 1625.7 | 1625.7 |
| time-step check: swing at step, step/2 (V) | 0.439, 0.439 | 0.344, 0.344 |

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), [sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_ecl_div2.png).

Every figure above comes from the Magic R+C (kit magicrc, ext2spice with extresist) netlist (npn13G2 repaired: Nx, we, le and the emitter net from the layout).

## Channel routing (pairs)

```
6 nets, 3 pairs, 17 tracks
  pair ck/ckb: 88.320 / 88.320 um, mismatch +0.000 um, vias 8/8
  pair mq/mqb: 43.080 / 43.080 um, mismatch +0.000 um, vias 4/4
  pair q/qb: 49.440 / 49.440 um, mismatch +0.000 um, vias 8/8
```
