* cml_div2_pseudo: divide-by-2 from two cml_lat_pseudo latches, written by hand (LVS form).
* The master is transparent on CK, the slave on CKB; the slave's QB feeds the master's D, so Q
* toggles once per CK period. Q/QB are the slave outputs.
.SUBCKT cml_div2_pseudo CK CKB Q QB VB VDD VSS
XMASTER CK  CKB QB Q   MQ MQB VB VDD VSS cml_lat_pseudo
XSLAVE  CKB CK  MQ MQB Q  QB  VB VDD VSS cml_lat_pseudo
.ENDS
