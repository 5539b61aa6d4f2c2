# ecl_div2

Bipolar current-mode (ECL family) divide-by-2 (master-slave, slave QB fed back to master D) on npn13G2, on the KNIP differential slice template. Views beside this file: `ecl_div2.spice` (hand-written schematic), `ecl_div2.lef` (block LEF, Metal2 pins), `ecl_div2.v` (behavioural model with specify). Generator: `knip/cells/ecl.py`; tail bias from `bias_ecl`.

## Pins and supply

CK/CKB (differential clock), Q/QB (outputs), VB (tail bias from `bias_ecl`), VDD/VSS (Metal1 rails). Supply 2.5 V (-10 % at ss), clock common mode 1.6 V (scaled with the supply at ss).

## Devices (per latch)

| device | size |
|---|---|
| QT | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| RE | rppd 5u x 0.5u |
| QC | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QCB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QD | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QDB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QLA | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| QLB | npn13G2 Nx=2 (emitters 0.07u x 0.9u) |
| RQ | rppd 2.4u x 0.5u |
| RQB | rppd 2.4u x 0.5u |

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
| QD/QDB/QLA/QLB (data and latch pairs) | tt (hbt_typ) | 0.969 / 1.113 | 0.527 / 0.610 | 0.610 | below 1.6 V by 0.49 V |
| QT (tails) | tt (hbt_typ) | 0.593 / 0.578 | 0.371 / 0.506 | -0.364 | below 1.6 V by 1.02 V |
| QC/QCB (clock pairs) | tt (hbt_typ) | 0.997 / 1.065 | 0.271 / 0.501 | 0.433 | below 1.6 V by 0.53 V |
| QREF (bias_ecl, diode) | tt (hbt_typ) | 0.840 / 0.844 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.76 V |
| QD/QDB/QLA/QLB (data and latch pairs) | ss (hbt_wcs) | 0.881 / 1.039 | 0.384 / 0.457 | 0.457 | below 1.6 V by 0.56 V |
| QT (tails) | ss (hbt_wcs) | 0.582 / 0.565 | 0.299 / 0.436 | -0.293 | below 1.6 V by 1.04 V |
| QC/QCB (clock pairs) | ss (hbt_wcs) | 1.010 / 0.978 | 0.275 / 0.487 | 0.532 | below 1.6 V by 0.62 V |
| QREF (bias_ecl, diode) | ss (hbt_wcs) | 0.754 / 0.759 | 0.000 / 0.000 | -0.000 | below 1.6 V by 0.84 V |

## Measured (ecl_div2, extracted)

| figure | tt | ss |
|---|---|---|
| corner (MOS / HBT / RES, T, supply) | mos_tt / hbt_typ / res_typ, 27 C, 2.50 V | mos_ss / hbt_wcs / res_wcs, 125 C, 2.25 V |
| supply current (mA) | 10.905 | 7.718 |
| power (mW) | 27.262 | 17.365 |
| output swing Q, single-ended p-p (V) | 0.551 at 50.00 GHz | 0.420 at 30.00 GHz |
| output swing Q-QB p-p (V) | 1.008 | 0.779 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 5.8 | 7.7 |
| highest toggle rate (GHz, input amplitude) | 102.77 (400 mV) | 66.86 (400 mV) |
| self-oscillation (GHz, output) | 27.37 | 21.61 |
| band divided at 200 mV (GHz) | 4.3-102.4 | 4.4-66.1 |
| area (um2, prBoundary) | 1917.6 | 1917.6 |
| time-step check: swing at step, step/2 (V) | 0.551, 0.552 | 0.420, 0.421 |

Stated point, checked in CI at tt and ss on the extracted netlist (`tests/test_models.py`): at 30 GHz and 400 mV input it divides, follows its Verilog model (clock edge and output sequence) and gives at least 0.6 V Q-QB p-p.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), [sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_ecl_div2.png).

Every figure above comes from the Magic R+C (kit magicrc, ext2spice with extresist) netlist (npn13G2 repaired: Nx, we, le and the emitter net from the layout).

## Channel routing (pairs)

```
6 nets, 3 pairs, 27 tracks
  pair ck/ckb: 103.200 / 103.200 um, mismatch +0.000 um, vias 8/8
  pair mq/mqb: 36.600 / 36.600 um, mismatch +0.000 um, vias 4/4
  pair q/qb: 31.200 / 31.200 um, mismatch +0.000 um, vias 4/4
```
