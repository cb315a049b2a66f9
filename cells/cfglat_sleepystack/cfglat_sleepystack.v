// Sleepy-stack configuration latch, transparent while EN is high, which holds Q asleep with EN low.
`timescale 1ns / 1ps
`celldefine
module cfglat_sleepystack (D, EN, SLEEP, SLEEP_B, Q);
  input D;
  input EN;
  input SLEEP;
  input SLEEP_B;
  output Q;

  reg state;

  wire awake = SLEEP === 1'b0 && SLEEP_B === 1'b1;

  // Asleep the split halves still conduct, so an EN that is not low lets a moving D through
  // slower than the arcs say; the stored bit stays unknown until EN writes it awake.
  always @(D or EN or awake)
    if (awake) begin
      if (EN === 1'b1)
        state = D;
      else if (EN !== 1'b0 && state !== D)
        state = 1'bx;
    end else if (EN !== 1'b0)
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
