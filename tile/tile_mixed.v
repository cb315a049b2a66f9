// Eight routing switches that use every row cell: each multiplexer topology, both latches and both drivers.
module tile_mixed (
  input  wire [15:0] routing_in,
  input  wire [1:0]  config_data,
  input  wire [7:0]  word_line,
  input  wire        sleep,
  output wire [7:0]  routing_out
);

  wire       sleep_b;
  wire       tie_high;
  wire       tie_low;
  wire [7:0] select0;
  wire [7:0] select1;
  wire [7:0] mux_out;

  // SLEEP DRIVER
  inv_x1 sleep_driver (.A(sleep), .Y(sleep_b));

  // HELD INPUTS OF SWITCH 7
  tie held (.HI(tie_high), .LO(tie_low));

  // SWITCH 0
  cfglat_base switch0_latch0 (.D(config_data[0]), .EN(word_line[0]), .Q(select0[0]));
  cfglat_base switch0_latch1 (.D(config_data[1]), .EN(word_line[0]), .Q(select1[0]));
  mux4_base_x2 switch0_mux (
    .A0(routing_in[0]), .A1(routing_in[5]), .A2(routing_in[10]), .A3(routing_in[15]),
    .S0(select0[0]), .S1(select1[0]), .X(mux_out[0])
  );
  buf_x4 switch0_driver (.A(mux_out[0]), .X(routing_out[0]));

  // SWITCH 1
  cfglat_base switch1_latch0 (.D(config_data[0]), .EN(word_line[1]), .Q(select0[1]));
  cfglat_base switch1_latch1 (.D(config_data[1]), .EN(word_line[1]), .Q(select1[1]));
  mux4_base_x2 switch1_mux (
    .A0(routing_in[4]), .A1(routing_in[9]), .A2(routing_in[14]), .A3(routing_in[3]),
    .S0(select0[1]), .S1(select1[1]), .X(mux_out[1])
  );
  buf_x8 switch1_driver (.A(mux_out[1]), .X(routing_out[1]));

  // SWITCH 2
  cfglat_base switch2_latch0 (.D(config_data[0]), .EN(word_line[2]), .Q(select0[2]));
  cfglat_base switch2_latch1 (.D(config_data[1]), .EN(word_line[2]), .Q(select1[2]));
  mux4_stack_x2 switch2_mux (
    .A0(routing_in[8]), .A1(routing_in[13]), .A2(routing_in[2]), .A3(routing_in[7]),
    .S0(select0[2]), .S1(select1[2]), .X(mux_out[2])
  );
  buf_x4 switch2_driver (.A(mux_out[2]), .X(routing_out[2]));

  // SWITCH 3
  cfglat_sleepystack switch3_latch0 (
    .D(config_data[0]), .EN(word_line[3]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select0[3])
  );
  cfglat_sleepystack switch3_latch1 (
    .D(config_data[1]), .EN(word_line[3]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select1[3])
  );
  mux4_sleep_x2 switch3_mux (
    .A0(routing_in[12]), .A1(routing_in[1]), .A2(routing_in[6]), .A3(routing_in[11]),
    .S0(select0[3]), .S1(select1[3]), .SLEEP(sleep), .SLEEP_B(sleep_b), .X(mux_out[3])
  );
  buf_x8 switch3_driver (.A(mux_out[3]), .X(routing_out[3]));

  // SWITCH 4
  cfglat_sleepystack switch4_latch0 (
    .D(config_data[0]), .EN(word_line[4]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select0[4])
  );
  cfglat_sleepystack switch4_latch1 (
    .D(config_data[1]), .EN(word_line[4]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select1[4])
  );
  mux4_zigzag_x2 switch4_mux (
    .A0(routing_in[0]), .A1(routing_in[5]), .A2(routing_in[10]), .A3(routing_in[15]),
    .S0(select0[4]), .S1(select1[4]), .SLEEP(sleep), .SLEEP_B(sleep_b), .X(mux_out[4])
  );
  buf_x4 switch4_driver (.A(mux_out[4]), .X(routing_out[4]));

  // SWITCH 5
  cfglat_sleepystack switch5_latch0 (
    .D(config_data[0]), .EN(word_line[5]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select0[5])
  );
  cfglat_sleepystack switch5_latch1 (
    .D(config_data[1]), .EN(word_line[5]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select1[5])
  );
  mux4_sleepystack_x2 switch5_mux (
    .A0(routing_in[4]), .A1(routing_in[9]), .A2(routing_in[14]), .A3(routing_in[3]),
    .S0(select0[5]), .S1(select1[5]), .SLEEP(sleep), .SLEEP_B(sleep_b), .X(mux_out[5])
  );
  buf_x8 switch5_driver (.A(mux_out[5]), .X(routing_out[5]));

  // SWITCH 6
  cfglat_sleepystack switch6_latch0 (
    .D(config_data[0]), .EN(word_line[6]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select0[6])
  );
  cfglat_sleepystack switch6_latch1 (
    .D(config_data[1]), .EN(word_line[6]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select1[6])
  );
  mux4_sleepystack_x2 switch6_mux (
    .A0(routing_in[8]), .A1(routing_in[13]), .A2(routing_in[2]), .A3(routing_in[7]),
    .S0(select0[6]), .S1(select1[6]), .SLEEP(sleep), .SLEEP_B(sleep_b), .X(mux_out[6])
  );
  buf_x4 switch6_driver (.A(mux_out[6]), .X(routing_out[6]));

  // SWITCH 7
  cfglat_sleepystack switch7_latch0 (
    .D(config_data[0]), .EN(word_line[7]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select0[7])
  );
  cfglat_sleepystack switch7_latch1 (
    .D(config_data[1]), .EN(word_line[7]), .SLEEP(sleep), .SLEEP_B(sleep_b), .Q(select1[7])
  );
  mux4_sleepystack_x2 switch7_mux (
    .A0(routing_in[12]), .A1(routing_in[1]), .A2(tie_high), .A3(tie_low),
    .S0(select0[7]), .S1(select1[7]), .SLEEP(sleep), .SLEEP_B(sleep_b), .X(mux_out[7])
  );
  buf_x8 switch7_driver (.A(mux_out[7]), .X(routing_out[7]));

endmodule
