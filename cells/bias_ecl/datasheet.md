# bias_ecl

VB reference for the `ecl_lat` / `ecl_div2` tails on the KNIP differential slice template. Views beside this file: `bias_ecl.spice` (hand-written schematic), `bias_ecl.lef` (block LEF). Generator: `knip/cells/bias_ecl.py`.

## Circuit

RREF (rppd 0.5 x 5 um) from VDD feeds QREF, an npn13G2 Nx=1 with collector and base on VB and emitter degeneration RER (rppd 0.5 x 1.3 um). Each tail (npn13G2 and RE of `ecl_lat`) mirrors it through the VB track; the degeneration sets the current ratio. Pins VB (output, Metal2 track of the template), VDD, VSS. The CML reference `bias_vb` cannot serve: its VB is an NMOS gate voltage, an npn tail with degeneration needs one VBE plus the degeneration drop. The VB tracks of the two families must not meet in one row.

## DC test (extracted, both corners)

The Magic R+C (kit magicrc, ext2spice with extresist) netlist of this cell drives a replica tail (the npn13G2 and RE of `ecl_lat`) whose collector is held 0.45 V above the top of its degeneration, as the latch's tail node is. There is no dummy tail in the cell: the shared divider bench leaves a reference's other pins open, and an npn with an open collector saturates and pulls its emitter current out of VB.

| figure | typ | slow |
|---|---|---|
| supply VDD (V) | 2.50 | 2.25 |
| VB (V) | 1.214 | 1.074 |
| reference current from VDD (mA) | 0.472 | 0.389 |
| replica tail current (mA) | 5.908 | 4.309 |
| replica tail current per emitter (mA) | 2.954 | 2.154 |
