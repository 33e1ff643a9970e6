// =================================================================================================
//  dynl.v
//  Model of the planted dynamic latch
// =================================================================================================
`timescale 1ns/10ps
module dynl (D, GATE, Q);
  input D, GATE;
  output Q;
  reg q;
  always @(D or GATE)
    if (GATE) q = D;
  assign Q = q;
endmodule
