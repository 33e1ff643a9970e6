// c2r_x1: Muller C-element with active-low reset (ICHOR ichor7t, IHP SG13G2).
// Q+ = A.B + Q.(A+B); Q = 0 while RESET_B = 0. The state is held by the UDP ichor7t_udp_c2r
// (cells/ichor7t_udp.v). Ports follow the .SUBCKT line of c2r_x1.cdl, supplies left out.
`timescale 1ns/10ps
`celldefine
module c2r_x1 (A, B, RESET_B, Q);
  input A, B, RESET_B;
  output Q;

  ichor7t_udp_c2r u0 (Q, A, B, RESET_B);

  // Timing: the arcs; their delays are generated from the typical Liberty once the cell is characterised
  // (signoff/pending, c2r_x1 Liberty), and are zero until then.
  specify
    (A => Q) = (0.0, 0.0);
    (B => Q) = (0.0, 0.0);
    (negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
