// Written by `python -m ember.char` from ember/cells/famir.py and the typical Liberty; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_famir_1 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  assign S = (A ^ B) ^ CI;
  assign CO = (A & B) | (CI & (A ^ B));
  specify
    (A => S) = (0.364, 0.364);
    (B => S) = (0.350, 0.350);
    (CI => S) = (0.353, 0.343);
    (A => CO) = (0.293, 0.351);
    (B => CO) = (0.299, 0.333);
    (CI => CO) = (0.283, 0.339);
  endspecify
endmodule
`endcelldefine
