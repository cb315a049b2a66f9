// Constant high and low outputs.
`timescale 1ns / 1ps
`celldefine
module tie (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
