// ecl_lat: behavioural model. Delays are the extracted ecl_div2's clock-to-Q at typ (5.8 ps).
`timescale 1ps/1fs
module ecl_lat (CK, CKB, D, DB, Q, QB, VB, VDD, VSS);
  input CK, CKB, D, DB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  always @(CK or CKB or D) if (CK === 1'b1 && CKB === 1'b0) Q = D;
  assign QB = ~Q;
  specify
    (CK => Q) = (5.8, 5.8);
    (D => Q) = (5.8, 5.8);
    (CK => QB) = (5.8, 5.8);
    (D => QB) = (5.8, 5.8);
  endspecify
endmodule
