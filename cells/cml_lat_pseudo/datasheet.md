# cml_lat_pseudo

CML D latch without tail (pseudo-differential) on the KNIP differential slice template. Views beside this file: `cml_lat_pseudo.spice` (hand-written schematic), `cml_lat_pseudo.lef` (block LEF, Metal2 pins), `cml_lat_pseudo.v` (behavioural model with specify). Generator: `knip/cells/cml.py`.

## Pins

CK/CKB (differential clock), D/DB (data), Q/QB (outputs), VB (tail bias from `bias_vb`; a feed-through here), VDD/VSS (Metal1 rails).

## Devices (per latch)

| device | W / L |
|---|---|
| MC, MCB (clock pair) | 8 / 0.13 um, 4 fingers |
| MD, MDB (data pair) | 12 / 0.13 um, 4 fingers |
| MLA, MLB (cross-coupled pair) | 9 / 0.13 um, 3 fingers |
| RQ, RQB (loads, rppd) | 1 x 2 um |

**Why these sizes (1.2 V, without tail).** The clock pair's sources sit on VSS, so the latch current
is set by the clock's common mode (0.85 V at tt) rather than by VB; the headroom a tail would take
biases the pairs harder. The data pair (12 um) is larger than the cross-coupled pair (9 um): it must
overturn the latch within the tracking half-period. Loads are 1 x 2 um rppd (about 580 ohm). Sizes
were chosen with the extracted layout in the loop (Magic R+C) and a hold test at both corners (a 6 um
cross-coupled pair regenerated too slowly at mos_ss, 125 C, 1.08 V).
The price: current, swing and speed follow the clock's common mode and amplitude, with no bias to
hold them over corners.

## Measured (cml_div2_pseudo, extracted)

The latch is measured in its divider `cml_div2_pseudo`: current per latch is half the divider's, the clock-to-Q delay is the slave latch's, the maximum rate the divider's.

| figure | tt | ss |
|---|---|---|
| corner (MOS / HBT / RES, T, supply) | mos_tt / hbt_typ / res_typ, 27 C, 1.20 V | mos_ss / hbt_wcs / res_wcs, 125 C, 1.08 V |
| supply current (mA) | 2.892 | 1.687 |
| power (mW) | 3.471 | 1.821 |
| output swing Q, single-ended p-p (V) | 0.624 at 6.00 GHz | 0.432 at 4.00 GHz |
| output swing Q-QB p-p (V) | 1.246 | 0.860 |
| clock-to-Q delay (ps, rising clock crossing to output crossing) | 40.9 | 47.4 |
| highest toggle rate (GHz, input amplitude) | 10.15 (400 mV) | 8.13 (400 mV) |
| self-oscillation (GHz, output) | 3.50 | - |
| band divided at 200 mV (GHz) | 4.8-8.9 | 5.0-7.4 |
| area (um2, prBoundary) | 696.7 | 696.7 |
| time-step check: swing at step, step/2 (V) | 0.624, 0.625 | 0.432, 0.432 |

Stated point, checked in CI at tt and ss on the extracted netlist (`tests/test_models.py`): at 2 GHz and 600 mV input it divides, follows its Verilog model (clock edge and output sequence) and gives at least 0.6 V Q-QB p-p.

Extractor: Magic R+C (kit magicrc, ext2spice with extresist). Plots: [sensitivity tt](../../build/report/sensitivity_tt.png), [sensitivity ss](../../build/report/sensitivity_ss.png), [transient](../../build/report/transient_cml_div2_pseudo.png).
