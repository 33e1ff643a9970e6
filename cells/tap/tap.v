// tap: NWell and substrate tie cell (ICHOR ichor7t, IHP SG13G2); no logic.
`timescale 1ns/10ps
`celldefine
module tap ();
endmodule
`endcelldefine
