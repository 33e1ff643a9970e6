// dynl: the planted dynamic latch of tests/cases/hold/dynl.spice (a test cell, not a library cell).
// Q follows D while GATE = 1 and keeps its value while GATE = 0.
`timescale 1ns/10ps
module dynl (D, GATE, Q);
  input D, GATE;
  output Q;
  reg q;
  always @(D or GATE)
    if (GATE) q = D;
  assign Q = q;
endmodule
