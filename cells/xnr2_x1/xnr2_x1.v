// xnr2_x1: two-input XNOR (ICHOR ichor7t, IHP SG13G2), Y = NOT(A XOR B).
// Ports follow the .SUBCKT line of xnr2_x1.cdl, supplies left out.
`timescale 1ns/10ps
`celldefine
module xnr2_x1 (A, B, Y);
  input A, B;
  output Y;

  xnor g0 (Y, A, B);

  // Timing: each input's arc in each state of the other input (Y follows A while B = 1 and inverts it while
  // B = 0); the delays are generated from the typical Liberty once the cell is characterised (signoff/pending,
  // xnr2_x1 Liberty), and are zero until then.
  specify
    if (B == 1'b1) (A => Y) = (0.0, 0.0);
    if (B == 1'b0) (A => Y) = (0.0, 0.0);
    if (A == 1'b1) (B => Y) = (0.0, 0.0);
    if (A == 1'b0) (B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
