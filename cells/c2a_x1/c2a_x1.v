// c2a_x1: asymmetric C-element (ICHOR ichor7t, IHP SG13G2).
// Q+ = A.(B + Q): A = 0 clears Q, A = B = 1 sets it, and B gates only the rising edge. The state is held by
// the UDP ichor7t_udp_c2a (cells/ichor7t_udp.v). Ports follow the .SUBCKT line of c2a_x1.cdl, supplies left out.
`timescale 1ns/10ps
`celldefine
module c2a_x1 (A, B, Q);
  input A, B;
  output Q;

  ichor7t_udp_c2a u0 (Q, A, B);

  // Timing: the arcs (B only raises Q); their delays are generated from the typical Liberty once the cell is
  // characterised (signoff/pending, c2a_x1 Liberty), and are zero until then.
  specify
    (A => Q) = (0.0, 0.0);
    (B => Q) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
