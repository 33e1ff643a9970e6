// =================================================================================================
//  xnr2_x1.v
//  Two-input XNOR
// =================================================================================================
`timescale 1ns/10ps
`celldefine
module xnr2_x1 (A, B, Y);
  input A, B;
  output Y;

  xnor g0 (Y, A, B);

  // Each input has one arc for each state of the other.
  // The delays stay zero until they are generated from the typical Liberty.
  specify
    if (B == 1'b1) (A => Y) = (0.0, 0.0);
    if (B == 1'b0) (A => Y) = (0.0, 0.0);
    if (A == 1'b1) (B => Y) = (0.0, 0.0);
    if (A == 1'b0) (B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
