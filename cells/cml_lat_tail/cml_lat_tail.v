// cml_lat_tail: behavioural model. Delays are the extracted cml_div2_tail's clock-to-Q at typ (38.5 ps).
`timescale 1ps/1fs
module cml_lat_tail (CK, CKB, D, DB, Q, QB, VB, VDD, VSS);
  input CK, CKB, D, DB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  always @(CK or CKB or D) if (CK === 1'b1 && CKB === 1'b0) Q = D;
  assign QB = ~Q;
  specify
    (CK => Q) = (38.5, 38.5);
    (D => Q) = (38.5, 38.5);
    (CK => QB) = (38.5, 38.5);
    (D => QB) = (38.5, 38.5);
  endspecify
endmodule
