* bias_vb: VB reference for the CML tails, written by hand (LVS form).
* RREF from VDD sets about 0.4 mA into the diode MREF (VB about 0.85 V); a tail of the same L and 5.5x the width (22 um)
* (MDUM here, MT in each latch) mirrors it. IOUT is the dummy tail's drain, for measuring the mirror.
.SUBCKT bias_vb IOUT VB VDD VSS
RREF VB VDD VSS rppd w=0.5u l=1u
MREF VB VB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
MDUM IOUT VB VSS VSS sg13_lv_nmos w=22u l=0.13u ng=11
.ENDS
