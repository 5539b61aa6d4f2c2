// cml_div2_tail: behavioural model. Delays are the extracted cml_div2_tail's clock-to-Q at typ (38.5 ps).
`timescale 1ps/1fs
module cml_div2_tail (CK, CKB, Q, QB, VB, VDD, VSS);
  input CK, CKB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  // the differential clock: a rising edge is CK going high while CKB is low
  always @(posedge CK) if (CKB === 1'b0) Q <= ~Q;
  assign QB = ~Q;
  specify
    (CK => Q) = (38.5, 38.5);
    (CK => QB) = (38.5, 38.5);
  endspecify
endmodule
