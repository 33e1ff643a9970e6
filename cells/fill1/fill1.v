// fill1: one site of rails and wells (ICHOR ichor7t, IHP SG13G2); no logic.
`timescale 1ns/10ps
`celldefine
module fill1 ();
endmodule
`endcelldefine
