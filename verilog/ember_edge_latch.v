// Written by `python -m ember.char` from ember/cells/edge_latch.py; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_edge_latch (LP_D, LP_GATE, LP0_Q, LP1_Q, LP2_Q, LP3_Q, LP4_Q, LP5_Q, LP6_Q, LP7_Q, LP8_Q, LP9_Q, LP10_Q, A0, Y0, LP11_Q, LP12_Q, A1, Y1, LP13_Q, LP14_Q, A2, Y2, LP15_Q);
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
  input A0;
  output Y0;
  output LP11_Q;
  output LP12_Q;
  input A1;
  output Y1;
  output LP13_Q;
  output LP14_Q;
  input A2;
  output Y2;
  output LP15_Q;
  assign Y0 = ~A0;
  assign Y1 = ~A1;
  assign Y2 = ~A2;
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
