// cml_lat_pseudo: behavioural model. Delays are the extracted cml_div2_pseudo's clock-to-Q at typ (40.2 ps).
`timescale 1ps/1fs
module cml_lat_pseudo (CK, CKB, D, DB, Q, QB, VB, VDD, VSS);
  input CK, CKB, D, DB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  always @(CK or CKB or D) if (CK === 1'b1 && CKB === 1'b0) Q = D;
  assign QB = ~Q;
  specify
    (CK => Q) = (40.2, 40.2);
    (D => Q) = (40.2, 40.2);
    (CK => QB) = (40.2, 40.2);
    (D => QB) = (40.2, 40.2);
  endspecify
endmodule
