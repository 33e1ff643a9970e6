// =================================================================================================
//  glitch2.v
//  Model of the planted glitch test cell
// =================================================================================================
`timescale 1ns/10ps
module glitch2 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A & ~B;
endmodule
