// tspc_dff: behavioural model of the KNIP TSPC D flip-flop, rising edge.
// Specify values: the typical-corner Liberty (tspc_dff.lib, written by knip.liberty from ngspice runs on the
// Magic R+C netlist): delays at CLK slew 0.3 ns and load 0.01 pF, the worst setup and hold of the
// tables, the pulse widths at the fastest CLK slew.
`timescale 1ns/1ps
module tspc_dff (CLK, D, Q, QB);
  input CLK;
  input D;
  output Q, QB;
  reg IQ;
  reg notifier;
  always @(posedge CLK) IQ <= D;
  always @(notifier) IQ <= 1'bx;
  assign Q = IQ;
  assign QB = ~IQ;
  specify
    (posedge CLK => (Q +: D)) = (0.2238, 0.2156);
    (posedge CLK => (QB -: D)) = (0.2722, 0.2937);
    $setup(D, posedge CLK, 0.2960, notifier);
    $hold(posedge CLK, D, 0.1444, notifier);
    $width(posedge CLK, 0.0715, 0, notifier);
    $width(negedge CLK, 0.0452, 0, notifier);
    $period(posedge CLK, 0.1955, notifier);
  endspecify
endmodule
