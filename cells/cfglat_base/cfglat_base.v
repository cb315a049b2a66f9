// Configuration latch, transparent while EN is high.
`timescale 1ns / 1ps
`celldefine
module cfglat_base (D, EN, Q);
  input D;
  input EN;
  output Q;

  reg state;

  // An unknown EN spoils the stored bit only where D would change it
  always @(D or EN)
    if (EN === 1'b1)
      state = D;
    else if (EN !== 1'b0 && state !== D)
      state = 1'bx;

  buf (Q, state);

  specify
    specparam tpd_d_q_rise = 0.0;
    specparam tpd_d_q_fall = 0.0;
    specparam tpd_en_q_rise = 0.0;
    specparam tpd_en_q_fall = 0.0;
    specparam tsetup_d_en = 0.0;
    specparam thold_d_en = 0.0;
    (D => Q) = (tpd_d_q_rise, tpd_d_q_fall);
    (posedge EN => (Q +: D)) = (tpd_en_q_rise, tpd_en_q_fall);
    $setup(D, negedge EN, tsetup_d_en);
    $hold(negedge EN, D, thold_d_en);
  endspecify
endmodule
`endcelldefine
