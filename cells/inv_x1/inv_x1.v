// Inverter, the study's unit load.
`timescale 1ns / 1ps
`celldefine
module inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    specparam tpd_a_y_rise = 0.0;
    specparam tpd_a_y_fall = 0.0;
    (A => Y) = (tpd_a_y_rise, tpd_a_y_fall);
  endspecify
endmodule
`endcelldefine
