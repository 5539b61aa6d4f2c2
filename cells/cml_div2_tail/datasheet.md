# cml_div2_tail

CML divide-by-2 (master-slave, slave QB fed back) with NMOS tail on the KNIP differential slice template. Views beside this file: `cml_div2_tail.spice` (hand-written schematic), `cml_div2_tail.lef` (block LEF, Metal2 pins), `cml_div2_tail.v` (behavioural model with specify). Generator: `knip/cells/cml.py`.

## Pins

CK/CKB (differential clock), Q/QB (outputs), VB (tail bias from `bias_vb`), VDD/VSS (Metal1 rails).

## Devices (per latch)

| device | W / L |
|---|---|
| MT (tail, gate on VB) | 16 / 0.13 um, 8 fingers |
| MC, MCB (clock pair) | 8 / 0.13 um, 4 fingers |
| MD, MDB (data pair) | 6 / 0.13 um, 2 fingers |
| MLA, MLB (cross-coupled pair) | 9 / 0.13 um, 3 fingers |
| RQ, RQB (loads, rppd) | 1 x 2.5 um |

**Why these sizes (1.2 V, with tail).** Between VSS and each load sit three NMOS: the tail MT, the clock
pair and the data or latch pair. With the kit's low-voltage NMOS (threshold about 0.45 V once the upper
pairs' sources rise above VSS) that leaves roughly 0.15-0.25 V of drain-source voltage per device, so
the pairs run in moderate inversion and must be wide to carry the current, and the latch loop gain
gm x R must stay above about 1.5 for the hold phase to regenerate. Sizing was done with the extracted
layout in the loop (Magic R+C) and a hold test at both corners: loads of 1 x 2.5 um rppd (about 730
ohm), a tail of 16 um biased at VB of about 0.85 V, and a cross-coupled pair of 9 um (1.5x the data
pair) are the smallest that still regenerate at mos_ss, 125 C, 1.08 V; 1.5 um loads and a 6 um pair
were faster at tt but could not hold at ss. The tail takes the headroom that would otherwise bias the
pairs nearer peak fT: this is the cost the pseudo-differential rival avoids.

**Against the 24 GHz target.** A schematic-level sweep (80 random sizings of both variants: loads 1-4 um
long and 1-2 um wide, pairs of 1-12 um in 1 or 2 um fingers, tails of 12-32 um, clock common mode
0.85-1.05 V, 16 fF per output for the wiring) found no sizing that both holds state below 12 GHz and
divides above 20 GHz: a data pair carrying 1 mA needs about 0.8 V of VGS, which leaves the clock pair and
the tail in triode at 1.2 V, and the smaller or lower-resistance latches that would be faster lose the
latch gain (gm x R below 1) and stop dividing at any rate outside a narrow band near their
self-oscillation. The 24 GHz stage is the ECL rival's (see reports/comparison.md).

## Measured (cml_div2_tail, extracted)

| figure | tt | ss |
|---|---|---|
| corner (MOS / HBT / RES, T, supply) | mos_tt / hbt_typ / res_typ, 27 C, 1.20 V | mos_ss / hbt_wcs / res_wcs, 125 C, 1.08 V |
| supply current (mA) | 1.995 | 1.221 |
| power (mW) | 2.394 | 1.319 |
| output swing Q, single-ended p-p (V) | 0.599 at 4.00 GHz | 0.379 at 4.00 GHz |
| output swing Q-QB p-p (V) | 1.197 | 0.758 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 43.9 | 56.2 |
| highest toggle rate (GHz, input amplitude) | 7.77 (400 mV) | 6.34 (400 mV) |
| self-oscillation (GHz, output) | 2.78 | 2.52 |
| band divided at 200 mV (GHz) | 4.2-6.7 | 3.7-5.8 |
| area (um2, prBoundary) | 619.3 | 619.3 |
| time-step check: swing at step, step/2 (V) | 0.599, 0.599 | 0.379, 0.379 |

Stated point, checked in CI at tt and ss on the extracted netlist (`tests/test_models.py`): at 2 GHz and 600 mV input it divides, follows its Verilog model (clock edge and output sequence) and gives at least 0.6 V Q-QB p-p.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), [sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_cml_div2_tail.png).

## Channel routing (pairs)

```
6 nets, 3 pairs, 17 tracks
  pair ck/ckb: 32.640 / 32.640 um, mismatch +0.000 um, vias 8/8
  pair mq/mqb: 33.600 / 33.600 um, mismatch +0.000 um, vias 4/4
  pair q/qb: 31.560 / 31.560 um, mismatch +0.000 um, vias 8/8
```
