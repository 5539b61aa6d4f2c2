"""Behavioural Verilog of the differential cells, with specify blocks carrying measured delays."""
from __future__ import annotations


def _delay(ps: float | None) -> str:
    return f"{ps:.1f}" if ps is not None else "1.0"


def divider(name: str, *, delay_ps: float | None, note: str) -> str:
    """A differential ÷2: Q toggles on every rising edge of CK - CKB (CK high, CKB low)."""
    d = _delay(delay_ps)
    return f"""// {name}: behavioural model. {note}
`timescale 1ps/1fs
module {name} (CK, CKB, Q, QB, VB, VDD, VSS);
  input CK, CKB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  // the differential clock: a rising edge is CK going high while CKB is low
  always @(posedge CK) if (CKB === 1'b0) Q <= ~Q;
  assign QB = ~Q;
  specify
    (CK => Q) = ({d}, {d});
    (CK => QB) = ({d}, {d});
  endspecify
endmodule
"""


def latch(name: str, *, delay_ps: float | None, note: str) -> str:
    """A differential D latch, transparent while CK is high and CKB low."""
    d = _delay(delay_ps)
    return f"""// {name}: behavioural model. {note}
`timescale 1ps/1fs
module {name} (CK, CKB, D, DB, Q, QB, VB, VDD, VSS);
  input CK, CKB, D, DB, VB;
  output reg Q;
  output QB;
  inout VDD, VSS;
  initial Q = 1'b0;
  always @(CK or CKB or D) if (CK === 1'b1 && CKB === 1'b0) Q = D;
  assign QB = ~Q;
  specify
    (CK => Q) = ({d}, {d});
    (D => Q) = ({d}, {d});
    (CK => QB) = ({d}, {d});
    (D => QB) = ({d}, {d});
  endspecify
endmodule
"""
