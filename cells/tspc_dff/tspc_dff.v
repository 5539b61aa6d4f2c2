// tspc_dff: behavioural model of the KNIP TSPC D flip-flop, rising edge.
// Specify delays: the typical-corner Liberty (tspc_dff.lib, written by knip.liberty from ngspice runs on the
// Magic R+C netlist) at its middle point, CLK slew 0.12 ns and load 0.006 pF.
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
    (posedge CLK => (Q +: D)) = (0.1380, 0.1581);
    (posedge CLK => (QB -: D)) = (0.1983, 0.1854);
    $setup(D, posedge CLK, 0.1422, notifier);
    $hold(posedge CLK, D, 0.0859, notifier);
    $period(posedge CLK, 0.1821, notifier);
  endspecify
endmodule
