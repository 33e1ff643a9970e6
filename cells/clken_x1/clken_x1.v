// clken_x1: the Click enable gate (ICHOR ichor7t, IHP SG13G2), Y = !A.B.C + A.!B.!C.
// Y = 1 when B and C agree and differ from A. Ports follow the .SUBCKT line of clken_x1.cdl, supplies left out.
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

  // Timing: each input moves Y only while the other two agree; its arc in each of those two states (A falls Y
  // while B = C = 1 and raises it while B = C = 0; B and C each follow their own value while A = 0 and the other
  // is 1, and invert it while A = 1 and the other is 0). The delays are generated from the typical Liberty once
  // the cell is characterised (signoff/pending, clken_x1 Liberty), and are zero until then.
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
