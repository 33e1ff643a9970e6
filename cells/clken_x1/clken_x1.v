// =================================================================================================
//  clken_x1.v
//  Click enable gate, Y = !A.B.C + A.!B.!C
// =================================================================================================
`timescale 1ns/10ps
`celldefine
module clken_x1 (A, B, C, Y);
  input A, B, C;
  output Y;

  wire an, bn, cn, t0, t1;
  not g0 (an, A);
  not g1 (bn, B);
  not g2 (cn, C);
  and g3 (t0, an, B, C);
  and g4 (t1, A, bn, cn);
  or  g5 (Y, t0, t1);

  // An input moves Y only while the other two agree, so each input has one arc for each of those two states.
  // The delays stay zero until they are generated from the typical Liberty.
  specify
    if (B == 1'b1 && C == 1'b1) (A => Y) = (0.0, 0.0);
    if (B == 1'b0 && C == 1'b0) (A => Y) = (0.0, 0.0);
    if (A == 1'b0 && C == 1'b1) (B => Y) = (0.0, 0.0);
    if (A == 1'b1 && C == 1'b0) (B => Y) = (0.0, 0.0);
    if (A == 1'b0 && B == 1'b1) (C => Y) = (0.0, 0.0);
    if (A == 1'b1 && B == 1'b0) (C => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
