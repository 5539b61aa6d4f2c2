* ecl_lat: bipolar current-mode (ECL family) D latch on npn13G2, written by hand (LVS form; ngspice
* calls the kit devices as X). Transparent when CK > CKB (data pair QD/QDB steers the tail current),
* holds when CK < CKB (cross-coupled pair QLA/QLB). Q follows D. No emitter followers: the outputs
* drive the next pair's bases directly. The tail QT with degeneration RE mirrors VB (cell bias_ecl).
.SUBCKT ecl_lat CK CKB D DB Q QB VB VDD VSS
QT  T  VB  TE VSS npn13G2 Nx=2 we=0.07u le=0.9u
RE  TE VSS VSS rppd w=5u l=0.5u
QC  A  CK  T  VSS npn13G2 Nx=2 we=0.07u le=0.9u
QCB B  CKB T  VSS npn13G2 Nx=2 we=0.07u le=0.9u
QD  QB D   A  VSS npn13G2 Nx=2 we=0.07u le=0.9u
QDB Q  DB  A  VSS npn13G2 Nx=2 we=0.07u le=0.9u
QLA Q  QB  B  VSS npn13G2 Nx=2 we=0.07u le=0.9u
QLB QB Q   B  VSS npn13G2 Nx=2 we=0.07u le=0.9u
RQ  Q  VDD VSS rppd w=2.4u l=0.5u
RQB QB VDD VSS rppd w=2.4u l=0.5u
.ENDS
