# cml_div2_tail

CML divide-by-2 (master-slave, slave QB fed back) with NMOS tail on the KNIP differential slice template. Views beside this file: `cml_div2_tail.spice` (hand-written schematic), `cml_div2_tail.lef` (block LEF, Metal2 pins), `cml_div2_tail.v` (behavioural model with specify). Generator: `knip/cells/cml.py`.

## Pins

CK/CKB (differential clock), Q/QB (outputs), VB (tail bias from `bias_vb`), VDD/VSS (Metal1 rails).

## Devices (per latch)

| device | W / L |
|---|---|
| MT (tail, gate on VB) | 22 / 0.13 um, 11 fingers |
| MC, MCB (clock pair) | 14 / 0.13 um, 7 fingers |
| MD, MDB (data pair) | 15 / 0.13 um, 5 fingers |
| MLA, MLB (cross-coupled pair) | 6 / 0.13 um, 2 fingers |
| RQ, RQB (loads, rppd) | 1 x 2.4 um |

**Why these sizes (1.2 V, with tail).** Chosen by a schematic-level search (kit models, 15-27 fF per output
node for the wiring, hold checked with a 1 GHz, 1.2 V input at mos_tt and at mos_ss, 125 C, 1.08 V) and then
on the extracted layout (Magic R+C). The kit's sg13_lv_nmos reaches its peak fT (about 63 GHz at VDS 0.6 V,
45 GHz at 0.3 V) only at 0.2-0.35 mA/um, i.e. VGS 1.0-1.15 V; under a three-high stack at 1.2 V the pairs run
at 0.03-0.08 mA/um (VGS 0.65-0.8 V, fT 25-45 GHz, gm/Id 6-9 /V). A latch regenerates only while gm/Id x
swing / 2 stays above about 1.3, so the swing cannot drop to 300-400 mV: loads of 300-500 ohm at peak-fT
density gave a loop gain below 1 and the outputs collapsed to 20-50 mV. What did help: a cross-coupled pair
well under half the data pair (6 vs 15 um), a clock pair as wide as the data pair, a wide tail (22 um, on
`bias_vb`'s VB, 5.5x its MREF) that runs near triode so the pairs get the headroom, the clock common mode at
0.8 V, and 3 um data fingers (a narrower slice, so shorter Q/QB lines). Loads 1 x 2.4 um rppd (about 690 ohm; 2.1 um was as fast at tt but lost the 200 mV band at ss).

**Against the 24 GHz target.** Not met. Schematic level (15 fF per output node): the best sizing that still
holds divides 200 mV up to 16 GHz at tt (400 mV: 18 GHz), and 20 GHz with no wiring at all. After extraction each output node carries about 14 fF to ground and 6 fF to its
complement (about 26 fF effective), which brings it to the figures below. The 24 GHz stage is the ECL rival's.

## Measured (cml_div2_tail, extracted)

| figure | typ | slow |
|---|---|---|
| corner (MOS / HBT / RES, temperature, supply) | mos_tt / hbt_typ / res_typ, 25 C, 1.20 V | mos_ss / hbt_wcs / res_wcs, 125 C, 1.08 V |
| clock common mode (V) | 0.800 | 0.720 |
| point of the figures below (input frequency, amplitude as CK-CKB peak) | 6 GHz, 400 mV | 4 GHz, 400 mV |
| supply current (mA) | 2.18 | 1.31 |
| power (mW) | 2.61 | 1.41 |
| energy per output cycle (fJ, supply) | 871 | 705 |
| output swing Q, single-ended p-p (V) | 0.556 | 0.394 |
| output swing Q-QB p-p (V) | 1.107 | 0.781 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 38.5 | 44.4 |
| highest toggle rate (GHz, input amplitude, limit) | 13.5 (400 mV) | 9.19 (400 mV) |
| toggle rate per power (GHz/mW) | 5.17 | 6.52 |
| highest toggle rate against the kit flop ÷2 (dfrbp_div2), same bench | 5.65x | 6.31x |
| self-oscillation, clock held at its common mode (GHz) | 4.92 (output) | none above 2 |
| band divided at 200 mV (GHz) | 6.96-12.2 | 6.18-8 |
| area (um2, prBoundary) | 725.8 | 725.8 |
| time-step check, step / half step: swing Q (V); current (mA); delay (ps) | 0.556 / 0.556; 2.176 / 2.176; 38.5 / 38.5 | 0.394 / 0.394; 1.306 / 1.306; 44.4 / 44.4 |

The clock's common mode scales with the supply like every DC level of the bench: 0.800 V at typ (supply 1.20 V), 0.720 V at slow (supply 1.08 V); the figures at the lower supply are taken at that lower level.

Stated point, checked in CI at typ and slow on the extracted netlist (`tests/test_models.py`): at 2 GHz and 600 mV input it divides, follows its Verilog model (clock edge and output sequence) and gives at least 0.6 V Q-QB p-p.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity typ](../../build/report/sensitivity_typ.png), [sensitivity slow](../../build/report/sensitivity_slow.png), [transient](../../build/report/transient_cml_div2_tail.png).

## Channel routing (pairs)

```
6 nets, 3 pairs, 19 tracks
  pair ck/ckb: 43.200 / 43.200 um, mismatch +0.000 um, vias 4/4
  pair mq/mqb: 29.400 / 29.400 um, mismatch +0.000 um, vias 4/4
  pair q/qb: 24.000 / 24.000 um, mismatch +0.000 um, vias 4/4
```
