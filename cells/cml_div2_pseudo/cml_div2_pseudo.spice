* cml_div2_pseudo: divide-by-2 from two cml_lat_pseudo latches, written by hand (LVS form).
* The master is transparent while CK is low, the slave while CK is high; the slave's QB feeds the
* master's D, so Q toggles after every rising edge of CK (CK - CKB going positive). Q/QB are the slave outputs.
.SUBCKT cml_div2_pseudo CK CKB Q QB VB VDD VSS
XMASTER CKB CK  QB Q   MQ MQB VB VDD VSS cml_lat_pseudo
XSLAVE  CK  CKB MQ MQB Q  QB  VB VDD VSS cml_lat_pseudo
.ENDS
