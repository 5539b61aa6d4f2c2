* ecl_div2: divide-by-2 from two ecl_lat latches, written by hand (LVS form).
* The master is transparent on CK, the slave on CKB; the slave's QB feeds the master's D, so Q
* toggles once per CK period. Q/QB are the slave outputs.
.SUBCKT ecl_div2 CK CKB Q QB VB VDD VSS
XMASTER CK  CKB QB Q   MQ MQB VB VDD VSS ecl_lat
XSLAVE  CKB CK  MQ MQB Q  QB  VB VDD VSS ecl_lat
.ENDS
