// Well tap with no logic.
`timescale 1ns / 1ps
`celldefine
module tap ();
endmodule
`endcelldefine
