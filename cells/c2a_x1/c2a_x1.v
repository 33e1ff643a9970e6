// =================================================================================================
//  c2a_x1.v
//  Asymmetric C-element
// =================================================================================================
`timescale 1ns/10ps
`celldefine
module c2a_x1 (A, B, Q);
  input A, B;
  output Q;

  ichor7t_udp_c2a u0 (Q, A, B);

  // B only raises Q. The delays stay zero until they are generated from the typical Liberty.
  specify
    (A => Q) = (0.0, 0.0);
    (B => Q) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
