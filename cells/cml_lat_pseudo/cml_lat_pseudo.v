// cml_lat_pseudo: behavioural model. Delays are the extracted cml_div2_pseudo's clock-to-Q at tt (124.28 ps).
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
    (CK => Q) = (124.3, 124.3);
    (D => Q) = (124.3, 124.3);
    (CK => QB) = (124.3, 124.3);
    (D => QB) = (124.3, 124.3);
  endspecify
endmodule
