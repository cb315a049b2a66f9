// Routing driver, X = A.
`timescale 1ns / 1ps
`celldefine
module buf_x4 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    specparam tpd_a_x_rise = 0.0;
    specparam tpd_a_x_fall = 0.0;
    (A => X) = (tpd_a_x_rise, tpd_a_x_fall);
  endspecify
endmodule
`endcelldefine
