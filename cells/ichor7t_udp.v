// ICHOR ichor7t: user-defined primitives of the C-elements (IHP SG13G2 cell library).
// A UDP keeps the C-element's state; its output holds while the inputs differ.

// Muller C-element with active-low reset: Q+ = A.B + Q.(A+B); Q = 0 while RESET_B = 0.
primitive ichor7t_udp_c2r (Q, A, B, RESET_B);
  output Q;
  reg Q;
  input A, B, RESET_B;
  table
  //  A  B  RESET_B : Q : Q+
      ?  ?  0       : ? : 0 ;
      0  0  ?       : ? : 0 ;
      1  1  1       : ? : 1 ;
      0  1  1       : ? : - ;
      1  0  1       : ? : - ;
      0  1  x       : 0 : 0 ;
      1  0  x       : 0 : 0 ;
      x  0  ?       : 0 : 0 ;
      0  x  ?       : 0 : 0 ;
      x  1  1       : 1 : 1 ;
      1  x  1       : 1 : 1 ;
  endtable
endprimitive

// Asymmetric C-element: Q+ = A.(B + Q). A = 0 clears Q, A = B = 1 sets it; B alone gates only the rise.
primitive ichor7t_udp_c2a (Q, A, B);
  output Q;
  reg Q;
  input A, B;
  table
  //  A  B : Q : Q+
      0  ? : ? : 0 ;
      1  1 : ? : 1 ;
      1  0 : ? : - ;
      1  x : 1 : 1 ;
      x  0 : 0 : 0 ;
  endtable
endprimitive
