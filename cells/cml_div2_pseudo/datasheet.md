# cml_div2_pseudo

CML divide-by-2 (master-slave, slave QB fed back) without tail (pseudo-differential) on the KNIP differential slice template. Views beside this file: `cml_div2_pseudo.spice` (hand-written schematic), `cml_div2_pseudo.lef` (block LEF, Metal2 pins), `cml_div2_pseudo.v` (behavioural model with specify). Generator: `knip/cells/cml.py`.

## Pins

CK/CKB (differential clock), Q/QB (outputs), VB (tail bias from `bias_vb`; a feed-through here), VDD/VSS (Metal1 rails).

## Devices (per latch)

| device | W / L |
|---|---|
| MC, MCB (clock pair) | 12 / 0.13 um, 3 fingers |
| MD, MDB (data pair) | 24 / 0.13 um, 6 fingers |
| MLA, MLB (cross-coupled pair) | 8 / 0.13 um, 2 fingers |
| RQ, RQB (loads, rppd) | 1 x 1.92 um |

**Why these sizes (1.2 V, without tail).** The clock pair's sources sit on VSS, so the latch current
is set by the clock's common mode (0.75 V at tt) rather than by VB; the headroom a tail would take
biases the pairs harder. Chosen like the tail variant (schematic search with a hold check at tt and ss, then
the extracted layout): the data pair (24 um) is three times the cross-coupled pair (8 um), which only has to
hold; 4 um fingers keep the slice narrow (the output wiring is the largest capacitance on Q/QB); loads are
1 x 1.92 um rppd (about 560 ohm). The clock common mode is 0.75 V: at 0.8-0.85 V the clock's low level left
the data pair on enough that the latch did not hold against a full-swing D at tt. A 4 um cross-coupled pair reached 16 GHz at 200 mV (extracted, tt) but no
longer divided a 1 GHz input; at schematic level, with 15 fF per output node, the best holding sizing divides
200 mV to 18 GHz, 26 GHz only with no wiring and no hold.
The price: current, swing and speed follow the clock's common mode and amplitude, with no bias to
hold them over corners.

## Measured (cml_div2_pseudo, extracted)

| figure | typ | slow |
|---|---|---|
| corner (MOS / HBT / RES, temperature, supply) | mos_tt / hbt_typ / res_typ, 25 C, 1.20 V | mos_ss / hbt_wcs / res_wcs, 125 C, 1.08 V |
| clock common mode (V) | 0.750 | 0.675 |
| point of the figures below (input frequency, amplitude as CK-CKB peak) | 6 GHz, 400 mV | 4 GHz, 400 mV |
| supply current (mA) | 3.09 | 1.81 |
| power (mW) | 3.71 | 1.95 |
| energy per output cycle (fJ, supply) | 1237 | 977 |
| output swing Q, single-ended p-p (V) | 0.624 | 0.470 |
| output swing Q-QB p-p (V) | 1.236 | 0.896 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 40.2 | 50.0 |
| highest toggle rate (GHz, input amplitude, limit) | 12.7 (400 mV) | 9.56 (400 mV, swing; divides to 9.95) |
| toggle rate per power (GHz/mW) | 3.43 | 4.89 |
| highest toggle rate against the kit flop ÷2 (dfrbp_div2), same bench | 5.33x | 6.56x |
| self-oscillation, clock held at its common mode (GHz) | 4.22 (output) | none above 2 |
| band divided at 200 mV (GHz) | 5.22-11.3 | 5.54-8.32 |
| area (um2, prBoundary) | 766.1 | 766.1 |
| time-step check, step / half step: swing Q (V); current (mA); delay (ps) | 0.624 / 0.624; 3.092 / 3.092; 40.2 / 40.2 | 0.470 / 0.470; 1.809 / 1.809; 50.0 / 50.0 |

The clock's common mode scales with the supply like every DC level of the bench: 0.750 V at typ (supply 1.20 V), 0.675 V at slow (supply 1.08 V); the figures at the lower supply are taken at that lower level.

'swing': beyond this rate the output Q-QB swing falls below 0.2 x VDD while it still divides, up to the rate after 'divides to' (judged at 0.05 x VDD).

Stated point, checked in CI at typ and slow on the extracted netlist (`tests/test_models.py`): at 2 GHz and 600 mV input it divides, follows its Verilog model (clock edge and output sequence) and gives at least 0.6 V Q-QB p-p.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity typ](../../build/report/sensitivity_typ.png), [sensitivity slow](../../build/report/sensitivity_slow.png), [transient](../../build/report/transient_cml_div2_pseudo.png).

## Channel routing (pairs)

```
6 nets, 3 pairs, 19 tracks
  pair ck/ckb: 44.160 / 44.160 um, mismatch +0.000 um, vias 4/4
  pair mq/mqb: 29.880 / 29.880 um, mismatch +0.000 um, vias 4/4
  pair q/qb: 24.480 / 24.480 um, mismatch +0.000 um, vias 4/4
```
