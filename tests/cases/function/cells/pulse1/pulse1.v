// =================================================================================================
//  pulse1.v
//  Model of the planted single-input glitch test cell
// =================================================================================================
`timescale 1ns/10ps
module pulse1 (A, Y);
  input A;
  output Y;
  assign Y = 1'b0;
endmodule
