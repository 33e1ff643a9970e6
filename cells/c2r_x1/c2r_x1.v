// =================================================================================================
//  c2r_x1.v
//  Muller C-element with active-low reset
// =================================================================================================
`timescale 1ns/10ps
`celldefine
module c2r_x1 (A, B, RESET_B, Q);
  input A, B, RESET_B;
  output Q;

  ichor7t_udp_c2r u0 (Q, A, B, RESET_B);

  // The delays stay zero until they are generated from the typical Liberty.
  specify
    (A => Q) = (0.0, 0.0);
    (B => Q) = (0.0, 0.0);
    (negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
