# ecl_div2

Bipolar current-mode (ECL family) divide-by-2 (master-slave, slave QB fed back to master D) on npn13G2, on the KNIP differential slice template. Views beside this file: `ecl_div2.spice` (hand-written schematic), `ecl_div2.lef` (block LEF, Metal2 pins), `ecl_div2.v` (behavioural model with specify). Generator: `knip/cells/ecl.py`; tail bias from `bias_ecl`.

## Pins and supply

CK/CKB (differential clock), Q/QB (outputs), VB (tail bias from `bias_ecl`), VDD/VSS (Metal1 rails). Supply 2.5 V (-10 % at ss), clock common mode 1.6 V (scaled with the supply at ss).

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
| QD/QDB/QLA/QLB (data and latch pairs) | tt (hbt_typ) | 0.972 / 1.164 | 0.566 / 0.598 | 0.610 | below 1.6 V by 0.44 V |
| QC/QCB (clock pairs) | tt (hbt_typ) | 0.999 / 1.061 | 0.272 / 0.541 | 0.435 | below 1.6 V by 0.54 V |
| QT (tails) | tt (hbt_typ) | 0.591 / 0.581 | 0.370 / 0.506 | -0.363 | below 1.6 V by 1.02 V |
| QREF (bias_ecl, diode) | tt (hbt_typ) | 0.840 / 0.843 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.76 V |
| QD/QDB/QLA/QLB (data and latch pairs) | ss (hbt_wcs) | 0.885 / 1.067 | 0.413 / 0.452 | 0.458 | below 1.6 V by 0.53 V |
| QC/QCB (clock pairs) | ss (hbt_wcs) | 1.010 / 0.974 | 0.275 / 0.486 | 0.538 | below 1.6 V by 0.63 V |
| QT (tails) | ss (hbt_wcs) | 0.581 / 0.566 | 0.298 / 0.437 | -0.292 | below 1.6 V by 1.03 V |
| QREF (bias_ecl, diode) | ss (hbt_wcs) | 0.754 / 0.758 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.84 V |

## Measured (ecl_div2, extracted)

| figure | tt | ss |
|---|---|---|
| corner (MOS / HBT / RES, T, supply) | mos_tt / hbt_typ / res_typ, 27 C, 2.50 V | mos_ss / hbt_wcs / res_wcs, 125 C, 2.25 V |
| supply current (mA) | 10.602 | 7.559 |
| power (mW) | 26.505 | 17.009 |
| output swing Q, single-ended p-p (V) | 0.510 at 50.00 GHz | 0.422 at 30.00 GHz |
| output swing Q-QB p-p (V) | 0.915 | 0.760 |
| clock-to-Q delay (ps) | 16.7 | 25.6 |
| highest toggle rate (GHz, input amplitude) | 89.71 (400 mV) | 58.19 (400 mV) |
| self-oscillation (GHz, output) | 21.97 | 18.19 |
| band divided at 200 mV (GHz) | 10.0-86.1 | 10.0-56.7 |
| area (um2, prBoundary) | 1587.0 | 1587.0 |
| time-step check: swing at step, step/2 (V) | 0.510, 0.512 | 0.422, 0.423 |

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), [sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_ecl_div2.png).

Every figure above comes from the Magic R+C (kit magicrc, ext2spice with extresist) netlist (npn13G2 repaired: Nx, we, le and the emitter net from the layout).

## Channel routing (pairs)

```
6 nets, 3 pairs, 17 tracks
  pair ck/ckb: 86.400 / 86.400 um, mismatch +0.000 um, vias 8/8
  pair mq/mqb: 41.640 / 41.640 um, mismatch +0.000 um, vias 4/4
  pair q/qb: 48.000 / 48.000 um, mismatch +0.000 um, vias 8/8
```
