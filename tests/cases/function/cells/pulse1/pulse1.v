// pulse1: a planted test cell for benches/function.py (tests/test_function_bench.py), not a library cell.
`timescale 1ns/10ps
module pulse1 (A, Y);
  input A;
  output Y;
  assign Y = 1'b0;
endmodule
