// cml_lat_tail: behavioural model. Delays are the extracted cml_div2_tail's clock-to-Q at tt (38.4 ps).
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
    (CK => Q) = (38.4, 38.4);
    (D => Q) = (38.4, 38.4);
    (CK => QB) = (38.4, 38.4);
    (D => QB) = (38.4, 38.4);
  endspecify
endmodule
