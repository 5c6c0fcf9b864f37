// Written by `python -m ember.char` from ember/cells/edge.py; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_edge (A0, Y0, A1, Y1, A2, Y2, A3, Y3, A4, Y4, A5, Y5, A6, Y6, A7, Y7, A8, Y8, A9, Y9, A10, Y10, A11, Y11, A12, Y12, A13, Y13, A14, Y14, A15, Y15, A16, Y16, A17, Y17, A18, Y18, A19, Y19, FA_A, FA_B, FA_CI, FA0_S, FA0_CO, FA1_S, FA1_CO, FA2_S, FA2_CO, FA3_S, FA3_CO, FA4_S, FA4_CO, FA5_S, FA5_CO, FA6_S, FA6_CO, FA7_S, FA7_CO, FA8_S, FA8_CO, FA9_S, FA9_CO, FA10_S, FA10_CO, A20, Y20, FA11_S, FA11_CO, FA12_S, FA12_CO, A21, Y21, FA13_S, FA13_CO, FA14_S, FA14_CO, A22, Y22, FA15_S, FA15_CO, LP_D, LP_GATE, LP0_Q, LP1_Q, LP2_Q, LP3_Q, LP4_Q, LP5_Q, LP6_Q, LP7_Q, LP8_Q, LP9_Q, LP10_Q, A23, Y23, LP11_Q, LP12_Q, A24, Y24, LP13_Q, LP14_Q, A25, Y25, LP15_Q);
  input A0;
  output Y0;
  input A1;
  output Y1;
  input A2;
  output Y2;
  input A3;
  output Y3;
  input A4;
  output Y4;
  input A5;
  output Y5;
  input A6;
  output Y6;
  input A7;
  output Y7;
  input A8;
  output Y8;
  input A9;
  output Y9;
  input A10;
  output Y10;
  input A11;
  output Y11;
  input A12;
  output Y12;
  input A13;
  output Y13;
  input A14;
  output Y14;
  input A15;
  output Y15;
  input A16;
  output Y16;
  input A17;
  output Y17;
  input A18;
  output Y18;
  input A19;
  output Y19;
  input FA_A;
  input FA_B;
  input FA_CI;
  output FA0_S;
  output FA0_CO;
  output FA1_S;
  output FA1_CO;
  output FA2_S;
  output FA2_CO;
  output FA3_S;
  output FA3_CO;
  output FA4_S;
  output FA4_CO;
  output FA5_S;
  output FA5_CO;
  output FA6_S;
  output FA6_CO;
  output FA7_S;
  output FA7_CO;
  output FA8_S;
  output FA8_CO;
  output FA9_S;
  output FA9_CO;
  output FA10_S;
  output FA10_CO;
  input A20;
  output Y20;
  output FA11_S;
  output FA11_CO;
  output FA12_S;
  output FA12_CO;
  input A21;
  output Y21;
  output FA13_S;
  output FA13_CO;
  output FA14_S;
  output FA14_CO;
  input A22;
  output Y22;
  output FA15_S;
  output FA15_CO;
  input LP_D;
  input LP_GATE;
  output LP0_Q;
  output LP1_Q;
  output LP2_Q;
  output LP3_Q;
  output LP4_Q;
  output LP5_Q;
  output LP6_Q;
  output LP7_Q;
  output LP8_Q;
  output LP9_Q;
  output LP10_Q;
  input A23;
  output Y23;
  output LP11_Q;
  output LP12_Q;
  input A24;
  output Y24;
  output LP13_Q;
  output LP14_Q;
  input A25;
  output Y25;
  output LP15_Q;
  assign Y0 = ~A0;
  assign Y1 = ~A1;
  assign Y2 = ~A2;
  assign Y3 = ~A3;
  assign Y4 = ~A4;
  assign Y5 = ~A5;
  assign Y6 = ~A6;
  assign Y7 = ~A7;
  assign Y8 = ~A8;
  assign Y9 = ~A9;
  assign Y10 = ~A10;
  assign Y11 = ~A11;
  assign Y12 = ~A12;
  assign Y13 = ~A13;
  assign Y14 = ~A14;
  assign Y15 = ~A15;
  assign Y16 = ~A16;
  assign Y17 = ~A17;
  assign Y18 = ~A18;
  assign Y19 = ~A19;
  assign FA0_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA0_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA1_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA1_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA2_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA2_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA3_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA3_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA4_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA4_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA5_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA5_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA6_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA6_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA7_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA7_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA8_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA8_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA9_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA9_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA10_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA10_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign Y20 = ~A20;
  assign FA11_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA11_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA12_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA12_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign Y21 = ~A21;
  assign FA13_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA13_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign FA14_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA14_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign Y22 = ~A22;
  assign FA15_S = (FA_A ^ FA_B) ^ FA_CI;
  assign FA15_CO = (FA_A & FA_B) | (FA_CI & (FA_A ^ FA_B));
  assign Y23 = ~A23;
  assign Y24 = ~A24;
  assign Y25 = ~A25;
  reg LP0_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP0_Q_IQ = LP_D;
  assign LP0_Q = LP0_Q_IQ;
  reg LP1_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP1_Q_IQ = LP_D;
  assign LP1_Q = LP1_Q_IQ;
  reg LP2_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP2_Q_IQ = LP_D;
  assign LP2_Q = LP2_Q_IQ;
  reg LP3_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP3_Q_IQ = LP_D;
  assign LP3_Q = LP3_Q_IQ;
  reg LP4_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP4_Q_IQ = LP_D;
  assign LP4_Q = LP4_Q_IQ;
  reg LP5_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP5_Q_IQ = LP_D;
  assign LP5_Q = LP5_Q_IQ;
  reg LP6_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP6_Q_IQ = LP_D;
  assign LP6_Q = LP6_Q_IQ;
  reg LP7_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP7_Q_IQ = LP_D;
  assign LP7_Q = LP7_Q_IQ;
  reg LP8_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP8_Q_IQ = LP_D;
  assign LP8_Q = LP8_Q_IQ;
  reg LP9_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP9_Q_IQ = LP_D;
  assign LP9_Q = LP9_Q_IQ;
  reg LP10_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP10_Q_IQ = LP_D;
  assign LP10_Q = LP10_Q_IQ;
  reg LP11_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP11_Q_IQ = LP_D;
  assign LP11_Q = LP11_Q_IQ;
  reg LP12_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP12_Q_IQ = LP_D;
  assign LP12_Q = LP12_Q_IQ;
  reg LP13_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP13_Q_IQ = LP_D;
  assign LP13_Q = LP13_Q_IQ;
  reg LP14_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP14_Q_IQ = LP_D;
  assign LP14_Q = LP14_Q_IQ;
  reg LP15_Q_IQ;
  always @(LP_D or LP_GATE)
    if (LP_GATE)
      LP15_Q_IQ = LP_D;
  assign LP15_Q = LP15_Q_IQ;
endmodule
`endcelldefine
