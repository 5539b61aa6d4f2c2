// ecl_div2: behavioural model. Delays are the extracted ecl_div2's clock-to-Q at typ (5.8 ps).
`timescale 1ps/1fs
module ecl_div2 (CK, CKB, Q, QB, VB, VDD, VSS);
  input CK, CKB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  // the differential clock: a rising edge is CK going high while CKB is low
  always @(posedge CK) if (CKB === 1'b0) Q <= ~Q;
  assign QB = ~Q;
  specify
    (CK => Q) = (5.8, 5.8);
    (CK => QB) = (5.8, 5.8);
  endspecify
endmodule
