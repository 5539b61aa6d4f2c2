* cml_lat_tail: CML D latch with NMOS tail, written by hand (LVS form; ngspice calls the kit devices as X).
* Transparent when CK > CKB (data pair MD/MDB steers the tail current), holds when CK < CKB
* (cross-coupled pair MLA/MLB). Q follows D. Loads are rppd to VDD; the tail mirrors VB.
.SUBCKT cml_lat_tail CK CKB D DB Q QB VB VDD VSS
MT  T  VB  VSS VSS sg13_lv_nmos w=22u l=0.13u ng=11
MC  A  CK  T   VSS sg13_lv_nmos w=14u l=0.13u ng=7
MCB B  CKB T   VSS sg13_lv_nmos w=14u l=0.13u ng=7
MD  QB D   A   VSS sg13_lv_nmos w=15u l=0.13u ng=5
MDB Q  DB  A   VSS sg13_lv_nmos w=15u l=0.13u ng=5
MLA Q  QB  B   VSS sg13_lv_nmos w=6u l=0.13u ng=2
MLB QB Q   B   VSS sg13_lv_nmos w=6u l=0.13u ng=2
RQ  Q  VDD VSS rppd w=1u l=2.4u
RQB QB VDD VSS rppd w=1u l=2.4u
.ENDS
