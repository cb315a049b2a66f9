// Four-input multiplexer with double output drive, a header and a footer on every stage, whose output floats while asleep.
`timescale 1ns / 1ps
`celldefine
module mux4_sleep_x2 (A0, A1, A2, A3, S0, S1, SLEEP, SLEEP_B, X);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
  input SLEEP;
  input SLEEP_B;
  output X;

  wire selected = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);

  // SLEEP and SLEEP_B are a complementary pair; any other pair leaves X unknown
  assign X = (!SLEEP & SLEEP_B) ? selected : (SLEEP & !SLEEP_B) ? 1'bz : 1'bx;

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
    specparam tpd_sleep_x_rise = 0.0;
    specparam tpd_sleep_x_fall = 0.0;
    specparam tpd_sleep_b_x_rise = 0.0;
    specparam tpd_sleep_b_x_fall = 0.0;
    (A0 => X) = (tpd_a0_x_rise, tpd_a0_x_fall);
    (A1 => X) = (tpd_a1_x_rise, tpd_a1_x_fall);
    (A2 => X) = (tpd_a2_x_rise, tpd_a2_x_fall);
    (A3 => X) = (tpd_a3_x_rise, tpd_a3_x_fall);
    (S0 => X) = (tpd_s0_x_rise, tpd_s0_x_fall);
    (S1 => X) = (tpd_s1_x_rise, tpd_s1_x_fall);
    // the sleep pair's edges that wake X from high impedance
    (SLEEP => X) = (tpd_sleep_x_rise, tpd_sleep_x_fall);
    (SLEEP_B => X) = (tpd_sleep_b_x_rise, tpd_sleep_b_x_fall);
  endspecify
endmodule
`endcelldefine
