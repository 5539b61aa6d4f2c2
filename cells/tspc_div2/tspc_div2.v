// tspc_div2: behavioural model of the KNIP TSPC divide-by-2 (QB's value fed back to D inside the cell), rising edge.
// Specify values: the typical-corner Liberty (tspc_div2.lib, written by knip.liberty from ngspice runs on the
// Magic R+C netlist): delays at CLK slew 0.3 ns and load 0.01 pF, the worst setup and hold of the
// tables, the pulse widths at the fastest CLK slew.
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
    (CLK => Q) = (0.2820, 0.2357);
    (CLK => QB) = (0.2914, 0.3496);
    $width(posedge CLK, 0.0933, 0, notifier);
    $width(negedge CLK, 0.0438, 0, notifier);
    $period(posedge CLK, 0.1487, notifier);
  endspecify
endmodule
