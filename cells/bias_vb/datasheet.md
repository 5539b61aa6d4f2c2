# bias_vb

VB reference for the CML tails, one slice of the differential template. It is rppd-set: RREF (0.5 x 1 um rppd) from VDD feeds the diode-connected MREF (4 / 0.13 um); every latch tail (22 um, 5.5x MREF) on the row mirrors it through the VB track. Being rppd-set, the current follows the supply and the resistor corner; the tail is a short-channel mirror, so its current also follows its own drain voltage. MDUM, a copy of the tail, brings its drain out on IOUT for the test below. Views: `bias_vb.spice` (hand-written), `bias_vb.lef`. Generator: `knip/cells/bias.py`.

## DC test (extracted, Magic R+C)

| corner | VB (V) | stated | dummy tail current at IOUT = 0.3 V (mA) | stated | schematic | extracted, VSS wiring shorted |
|---|---|---|---|---|---|---|
| typ (mos_tt/res_typ, 25 C, 1.20 V) | 0.856 | 0.85 +- 0.03 | 1.928 | 2.35 +- 0.47 | 2.346 | 2.193 |
| slow (mos_ss/res_wcs, 125 C, 1.08 V) | 0.824 | 0.82 +- 0.03 | 1.396 | 1.62 +- 0.32 | 1.618 | 1.539 |

The test (`tests/test_bias.py`) holds IOUT at 0.3 V and checks both figures against the stated values, which are the hand-written schematic's. The extracted mirror gives less current than the schematic at the same VB; most of the loss is the resistance of the mirror's source wiring to the VSS rail (the last column: the same extracted netlist with its VSS wiring resistors shorted).
