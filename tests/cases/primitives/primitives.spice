* Primitive gallery, written by hand (not extracted): every primitive of knip.primitives over
* its sweep. Net names: <kind><index>_<terminal>; nmos bulks and every substrate node are `sub`,
* each pmos sits in its own NWell `p<i>_w` tied by an ntap1.
.SUBCKT primitives sub
+ n0_d n0_g n0_s n1_d n1_g n1_s n2_d n2_g n2_s n3_d n3_g n3_s n4_d n4_g n4_s n5_d n5_g n5_s
+ n6_d n6_g n6_s n7_d n7_g n7_s n8_d n8_g n8_s n9_d n9_g n9_s n10_d n10_g n10_s n11_d n11_g n11_s
+ p0_d p0_g p0_s p0_w p1_d p1_g p1_s p1_w p2_d p2_g p2_s p2_w p3_d p3_g p3_s p3_w
+ p4_d p4_g p4_s p4_w p5_d p5_g p5_s p5_w p6_d p6_g p6_s p6_w p7_d p7_g p7_s p7_w
+ p8_d p8_g p8_s p8_w p9_d p9_g p9_s p9_w p10_d p10_g p10_s p10_w p11_d p11_g p11_s p11_w
+ r0_p r0_m r1_p r1_m r2_p r2_m r3_p r3_m r4_p r4_m r5_p r5_m r6_p r6_m r7_p r7_m
+ q0_c q0_b q0_e q1_c q1_b q1_e q2_c q2_b q2_e q3_c q3_b q3_e
MN0  n0_d  n0_g  n0_s  sub sg13_lv_nmos w=0.15u l=0.13u ng=1
MN1  n1_d  n1_g  n1_s  sub sg13_lv_nmos w=0.3u  l=0.13u ng=2
MN2  n2_d  n2_g  n2_s  sub sg13_lv_nmos w=0.5u  l=0.13u ng=1
MN3  n3_d  n3_g  n3_s  sub sg13_lv_nmos w=0.6u  l=0.13u ng=4
MN4  n4_d  n4_g  n4_s  sub sg13_lv_nmos w=1u    l=0.13u ng=1
MN5  n5_d  n5_g  n5_s  sub sg13_lv_nmos w=2u    l=0.13u ng=2
MN6  n6_d  n6_g  n6_s  sub sg13_lv_nmos w=4u    l=0.13u ng=4
MN7  n7_d  n7_g  n7_s  sub sg13_lv_nmos w=10u   l=0.13u ng=4
MN8  n8_d  n8_g  n8_s  sub sg13_lv_nmos w=1u    l=0.5u  ng=1
MN9  n9_d  n9_g  n9_s  sub sg13_lv_nmos w=2u    l=0.5u  ng=2
MN10 n10_d n10_g n10_s sub sg13_lv_nmos w=1u    l=1u    ng=1
MN11 n11_d n11_g n11_s sub sg13_lv_nmos w=10u   l=1u    ng=4
MP0  p0_d  p0_g  p0_s  p0_w  sg13_lv_pmos w=0.15u l=0.13u ng=1
MP1  p1_d  p1_g  p1_s  p1_w  sg13_lv_pmos w=0.3u  l=0.13u ng=2
MP2  p2_d  p2_g  p2_s  p2_w  sg13_lv_pmos w=0.5u  l=0.13u ng=1
MP3  p3_d  p3_g  p3_s  p3_w  sg13_lv_pmos w=0.6u  l=0.13u ng=4
MP4  p4_d  p4_g  p4_s  p4_w  sg13_lv_pmos w=1u    l=0.13u ng=1
MP5  p5_d  p5_g  p5_s  p5_w  sg13_lv_pmos w=2u    l=0.13u ng=2
MP6  p6_d  p6_g  p6_s  p6_w  sg13_lv_pmos w=4u    l=0.13u ng=4
MP7  p7_d  p7_g  p7_s  p7_w  sg13_lv_pmos w=10u   l=0.13u ng=4
MP8  p8_d  p8_g  p8_s  p8_w  sg13_lv_pmos w=1u    l=0.5u  ng=1
MP9  p9_d  p9_g  p9_s  p9_w  sg13_lv_pmos w=2u    l=0.5u  ng=2
MP10 p10_d p10_g p10_s p10_w sg13_lv_pmos w=1u    l=1u    ng=1
MP11 p11_d p11_g p11_s p11_w sg13_lv_pmos w=10u   l=1u    ng=4
R0 r0_p r0_m sub rppd w=0.5u l=1u
R1 r1_p r1_m sub rppd w=0.5u l=2u
R2 r2_p r2_m sub rppd w=0.5u l=5u
R3 r3_p r3_m sub rppd w=0.5u l=10u
R4 r4_p r4_m sub rppd w=1u   l=1u
R5 r5_p r5_m sub rppd w=1u   l=2u
R6 r6_p r6_m sub rppd w=1u   l=5u
R7 r7_p r7_m sub rppd w=1u   l=10u
Q0 q0_c q0_b q0_e sub npn13G2 Nx=1 we=0.07u le=0.9u
Q1 q1_c q1_b q1_e sub npn13G2 Nx=2 we=0.07u le=0.9u
Q2 q2_c q2_b q2_e sub npn13G2 Nx=4 we=0.07u le=0.9u
Q3 q3_c q3_b q3_e sub npn13G2 Nx=8 we=0.07u le=0.9u
.ENDS
