// cml_div2_pseudo: behavioural model. Delays are the extracted cml_div2_pseudo's clock-to-Q at typ (40.2 ps).
`timescale 1ps/1fs
module cml_div2_pseudo (CK, CKB, Q, QB, VB, VDD, VSS);
  input CK, CKB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  // the differential clock: a rising edge is CK going high while CKB is low
  always @(posedge CK) if (CKB === 1'b0) Q <= ~Q;
  assign QB = ~Q;
  specify
    (CK => Q) = (40.2, 40.2);
    (CK => QB) = (40.2, 40.2);
  endspecify
endmodule
