// Forced-stack four-input multiplexer with double output drive, every device two halves in series.
`timescale 1ns / 1ps
`celldefine
module mux4_stack_x2 (A0, A1, A2, A3, S0, S1, X);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  output X;

  // An unknown select still gives a known X when the inputs it chooses between agree
  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);

  specify
    specparam tpd_a0_x_rise = 0.0;
    specparam tpd_a0_x_fall = 0.0;
    specparam tpd_a1_x_rise = 0.0;
    specparam tpd_a1_x_fall = 0.0;
    specparam tpd_a2_x_rise = 0.0;
    specparam tpd_a2_x_fall = 0.0;
    specparam tpd_a3_x_rise = 0.0;
    specparam tpd_a3_x_fall = 0.0;
    specparam tpd_s0_x_rise = 0.0;
    specparam tpd_s0_x_fall = 0.0;
    specparam tpd_s1_x_rise = 0.0;
    specparam tpd_s1_x_fall = 0.0;
    (A0 => X) = (tpd_a0_x_rise, tpd_a0_x_fall);
    (A1 => X) = (tpd_a1_x_rise, tpd_a1_x_fall);
    (A2 => X) = (tpd_a2_x_rise, tpd_a2_x_fall);
    (A3 => X) = (tpd_a3_x_rise, tpd_a3_x_fall);
    (S0 => X) = (tpd_s0_x_rise, tpd_s0_x_fall);
    (S1 => X) = (tpd_s1_x_rise, tpd_s1_x_fall);
  endspecify
endmodule
`endcelldefine
