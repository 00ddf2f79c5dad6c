// regbank32 with a buffer of two INV_X1 between PGEN_DE and its latches; the pulse-net check must reject it
module regbank32 (CLK, D, Q, STATUS_D, STATUS_QN);
  input CLK;
  input [31:0] D;
  output [31:0] Q;
  input STATUS_D;
  output STATUS_QN;

  wire clock_b;
  wire clock;
  wire pulse;
  wire pulse_b;
  wire pulse_buffered;
  wire status;

  INV_X1 clock_in (.A(CLK), .Y(clock_b));
  INV_X1 clock_out (.A(clock_b), .Y(clock));

  PGEN_DE pulse_gen (.CLK(clock), .P(pulse));
  INV_X1 pulse_buffer_in (.A(pulse), .Y(pulse_b));
  INV_X1 pulse_buffer_out (.A(pulse_b), .Y(pulse_buffered));
  EPTSPC_X1 latch_0 (.D(D[0]), .P(pulse_buffered), .Q(Q[0]));
  EPTSPC_X1 latch_1 (.D(D[1]), .P(pulse_buffered), .Q(Q[1]));
  EPTSPC_X1 latch_2 (.D(D[2]), .P(pulse_buffered), .Q(Q[2]));
  EPTSPC_X1 latch_3 (.D(D[3]), .P(pulse_buffered), .Q(Q[3]));
  EPTSPC_X1 latch_4 (.D(D[4]), .P(pulse_buffered), .Q(Q[4]));
  EPTSPC_X1 latch_5 (.D(D[5]), .P(pulse_buffered), .Q(Q[5]));
  EPTSPC_X1 latch_6 (.D(D[6]), .P(pulse_buffered), .Q(Q[6]));
  EPTSPC_X1 latch_7 (.D(D[7]), .P(pulse_buffered), .Q(Q[7]));
  EPTSPC_X1 latch_8 (.D(D[8]), .P(pulse_buffered), .Q(Q[8]));
  EPTSPC_X1 latch_9 (.D(D[9]), .P(pulse_buffered), .Q(Q[9]));
  EPTSPC_X1 latch_10 (.D(D[10]), .P(pulse_buffered), .Q(Q[10]));
  EPTSPC_X1 latch_11 (.D(D[11]), .P(pulse_buffered), .Q(Q[11]));
  EPTSPC_X1 latch_12 (.D(D[12]), .P(pulse_buffered), .Q(Q[12]));
  EPTSPC_X1 latch_13 (.D(D[13]), .P(pulse_buffered), .Q(Q[13]));
  EPTSPC_X1 latch_14 (.D(D[14]), .P(pulse_buffered), .Q(Q[14]));
  EPTSPC_X1 latch_15 (.D(D[15]), .P(pulse_buffered), .Q(Q[15]));
  EPTSPC_X1 latch_16 (.D(D[16]), .P(pulse_buffered), .Q(Q[16]));
  EPTSPC_X1 latch_17 (.D(D[17]), .P(pulse_buffered), .Q(Q[17]));
  EPTSPC_X1 latch_18 (.D(D[18]), .P(pulse_buffered), .Q(Q[18]));
  EPTSPC_X1 latch_19 (.D(D[19]), .P(pulse_buffered), .Q(Q[19]));
  EPTSPC_X1 latch_20 (.D(D[20]), .P(pulse_buffered), .Q(Q[20]));
  EPTSPC_X1 latch_21 (.D(D[21]), .P(pulse_buffered), .Q(Q[21]));
  EPTSPC_X1 latch_22 (.D(D[22]), .P(pulse_buffered), .Q(Q[22]));
  EPTSPC_X1 latch_23 (.D(D[23]), .P(pulse_buffered), .Q(Q[23]));
  EPTSPC_X1 latch_24 (.D(D[24]), .P(pulse_buffered), .Q(Q[24]));
  EPTSPC_X1 latch_25 (.D(D[25]), .P(pulse_buffered), .Q(Q[25]));
  EPTSPC_X1 latch_26 (.D(D[26]), .P(pulse_buffered), .Q(Q[26]));
  EPTSPC_X1 latch_27 (.D(D[27]), .P(pulse_buffered), .Q(Q[27]));
  EPTSPC_X1 latch_28 (.D(D[28]), .P(pulse_buffered), .Q(Q[28]));
  EPTSPC_X1 latch_29 (.D(D[29]), .P(pulse_buffered), .Q(Q[29]));
  EPTSPC_X1 latch_30 (.D(D[30]), .P(pulse_buffered), .Q(Q[30]));
  EPTSPC_X1 latch_31 (.D(D[31]), .P(pulse_buffered), .Q(Q[31]));

  DETSPC_X1 status_flop (.D(STATUS_D), .CLK(clock), .Q(status));
  INV_X1 status_out (.A(status), .Y(STATUS_QN));
endmodule
