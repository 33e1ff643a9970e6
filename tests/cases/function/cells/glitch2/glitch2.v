// glitch2: a planted test cell for benches/function.py (tests/test_function_bench.py), not a library cell.
`timescale 1ns/10ps
module glitch2 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A & ~B;
endmodule
