* bias_ecl: VB reference for the ecl_lat tails, written by hand (LVS form).
* RREF from VDD feeds the diode-connected QREF (collector and base on VB) with emitter degeneration
* RER; each tail (QT and RE of ecl_lat) mirrors it, the ratio set by the emitter counts and RER / RE.
.SUBCKT bias_ecl VB VDD VSS
RREF VDD VB VSS rppd w=0.5u l=5u
QREF VB VB ER VSS npn13G2 Nx=1 we=0.07u le=0.9u
RER  ER VSS VSS rppd w=0.5u l=1.3u
.ENDS
