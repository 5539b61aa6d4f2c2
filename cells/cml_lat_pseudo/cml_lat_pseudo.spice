* cml_lat_pseudo: the CML D latch without tail (pseudo-differential), written by hand (LVS form).
* The clock pair's sources sit on VSS, so the latch current is set by the clock's common mode, not
* by a bias; VB passes through the slice on its track (for abutment) and connects to nothing.
.SUBCKT cml_lat_pseudo CK CKB D DB Q QB VB VDD VSS
MC  A  CK  VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
MCB B  CKB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
MD  QB D   A   VSS sg13_lv_nmos w=24u l=0.13u ng=6
MDB Q  DB  A   VSS sg13_lv_nmos w=24u l=0.13u ng=6
MLA Q  QB  B   VSS sg13_lv_nmos w=8u l=0.13u ng=2
MLB QB Q   B   VSS sg13_lv_nmos w=8u l=0.13u ng=2
RQ  Q  VDD VSS rppd w=1u l=1.92u
RQB QB VDD VSS rppd w=1u l=1.92u
.ENDS
