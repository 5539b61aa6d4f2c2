// tspc_div2: behavioural model of the KNIP TSPC divide-by-2 (QB fed back to D inside the cell), rising edge.
// Specify delays: the typical-corner Liberty (tspc_div2.lib, written by knip.liberty from ngspice runs on the
// Magic R+C netlist) at its middle point, CLK slew 0.12 ns and load 0.006 pF.
// The silicon powers up in either state; the model starts at Q = 0 so that it toggles.
`timescale 1ns/1ps
module tspc_div2 (CLK, Q, QB);
  input CLK;
  output Q, QB;
  reg IQ;
  reg notifier;
  initial IQ = 1'b0;
  always @(posedge CLK) IQ <= ~IQ;
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;
  assign QB = ~IQ;
  specify
    (CLK => Q) = (0.1870, 0.1785);
    (CLK => QB) = (0.2178, 0.2329);
    $period(posedge CLK, 0.1371, notifier);
  endspecify
endmodule
