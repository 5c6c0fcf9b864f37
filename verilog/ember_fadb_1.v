// Written by `python -m ember.char` from ember/cells/fadb.py and the typical Liberty; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_fadb_1 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  assign S = (A ^ B) ^ CI;
  assign CO = (A & B) | (CI & (A ^ B));
  specify
    (A => S) = (0.448, 0.433);
    (B => S) = (0.458, 0.435);
    (CI => S) = (0.241, 0.195);
    (A => CO) = (0.296, 0.376);
    (B => CO) = (0.298, 0.381);
    (CI => CO) = (0.155, 0.181);
  endspecify
endmodule
`endcelldefine
