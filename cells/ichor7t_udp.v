// =================================================================================================
//  ichor7t_udp.v
//  State-holding primitives of the C-elements
// =================================================================================================

// Muller C-element with reset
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

// asymmetric C-element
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
