// Row fill with no logic.
`timescale 1ns / 1ps
`celldefine
module fill ();
endmodule
`endcelldefine
