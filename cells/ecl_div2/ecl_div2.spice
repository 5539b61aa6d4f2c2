* ecl_div2: divide-by-2 from two ecl_lat latches, written by hand (LVS form).
* The master is transparent while CK is low, the slave while CK is high; the slave's QB feeds the
* master's D, so Q toggles after every rising edge of CK (CK - CKB going positive). Q/QB are the slave outputs.
.SUBCKT ecl_div2 CK CKB Q QB VB VDD VSS
XMASTER CKB CK  QB Q   MQ MQB VB VDD VSS ecl_lat
XSLAVE  CK  CKB MQ MQB Q  QB  VB VDD VSS ecl_lat
.ENDS
